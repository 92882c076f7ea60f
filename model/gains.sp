* AMPLIFIER GAINS
* A differential current goes into the summing nodes, and then into the outputs, with the loops
* closed. The two runs give the two-port of each amplifier with its load, from which the gain without
* the integrating capacitors' feedforward is found. One integrator at a time, since x1 reaches the
* second through its sampling capacitors. The variables int1_sum, int1_out, int2_sum and int2_out
* name the files.
alter @ii1p[acmag] = 1
alter @ii1n[acmag] = 1
ac dec 10 100k 5g
let vx = v(xint1.sump) - v(xint1.sumn)
let vo = v(x1p) - v(x1n)
wrdata $int1_sum vx vo
alter @ii1p[acmag] = 0
alter @ii1n[acmag] = 0

alter @io1p[acmag] = 1
alter @io1n[acmag] = 1
ac dec 10 100k 5g
let vx = v(xint1.sump) - v(xint1.sumn)
let vo = v(x1p) - v(x1n)
wrdata $int1_out vx vo
alter @io1p[acmag] = 0
alter @io1n[acmag] = 0

alter @ii2p[acmag] = 1
alter @ii2n[acmag] = 1
ac dec 10 100k 5g
let vx = v(xint2.sump) - v(xint2.sumn)
let vo = v(x2p) - v(x2n)
wrdata $int2_sum vx vo
alter @ii2p[acmag] = 0
alter @ii2n[acmag] = 0

alter @io2p[acmag] = 1
alter @io2n[acmag] = 1
ac dec 10 100k 5g
let vx = v(xint2.sump) - v(xint2.sumn)
let vo = v(x2p) - v(x2n)
wrdata $int2_out vx vo
alter @io2p[acmag] = 0
alter @io2n[acmag] = 0
