dropout shift of an output at 0.4 V, which must give no figure
vsupply vin 0 2.5
eline line 0 vin 0 0.05
vbase vout line 0.275
.include ../../bench/dropout.inc
.end
