* stand-in for the feedback node that the regulation checks read, fb = vref + offset
* (xdut.fb with stand_in_feedback, xdut.xloop.fb with stand_in_regulator)

.subckt stand_in_feedback vref offset=0
vfb fb vref {offset}
.ends

.subckt stand_in_regulator vref offset=0
xloop vref stand_in_feedback offset={offset}
.ends
