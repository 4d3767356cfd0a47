* linquad testbench fixture

.include sources.spice

xdut vdd vss iin iout iref range code0 code1 code2 code3 track linquad
