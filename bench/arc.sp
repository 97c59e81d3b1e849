* Hapcel bench: an arc (an input edge that moves the output) at one point
.include edge.sp
* delay at th of vdd on both; transition between slew_lo and slew_hi of
* vdd, in whichever order the output passes them
.measure tran tin when v(p)={vdd*th} cross=1 td={e}
.measure tran tout when v(z)={vdd*th} cross=1 td={e}
.measure tran tlo when v(z)={vdd*slew_lo} cross=1 td={e}
.measure tran thi when v(z)={vdd*slew_hi} cross=1 td={e}
.end
