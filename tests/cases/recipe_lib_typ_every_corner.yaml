# Fixture (tests/93_recipes): a LibreLane config whose LIB gives every corner
# the typ Hapcel Liberty: the per-corner check must reject it.
DESIGN_NAME: hap_demo
LIB:
  "*_typ_1p20V_25C":
    - pdk_dir::libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    - dir::../../libs.ref/hapcel/lib/hapcel_typ_1p20V_25C.lib
  "*_slow_1p08V_125C":
    - pdk_dir::libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    - dir::../../libs.ref/hapcel/lib/hapcel_typ_1p20V_25C.lib
  "*_fast_1p32V_m40C":
    - pdk_dir::libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
    - dir::../../libs.ref/hapcel/lib/hapcel_typ_1p20V_25C.lib
