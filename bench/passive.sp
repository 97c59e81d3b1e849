* Hapcel bench: a passive edge (an input edge that leaves the output alone) at one point
.include edge.sp
.end
