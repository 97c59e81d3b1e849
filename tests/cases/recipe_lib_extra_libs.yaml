# Fixture (tests/93_recipes): a LibreLane config that brings the Hapcel
# Liberty in through EXTRA_LIBS alone, which LibreLane feeds to every corner:
# the per-corner check must reject it.
DESIGN_NAME: hap_demo
EXTRA_LIBS:
  - dir::../../libs.ref/hapcel/lib/hapcel_typ_1p20V_25C.lib
