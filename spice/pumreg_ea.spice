* pumreg error amplifier, NMOS-input folded cascode

* The fb half of the pair folds into the diode side of the PMOS mirror, so out rises
* when fb rises above vref. Cc from vout lands on comp, the source of the output-side
* NMOS cascode, and reaches out through that cascode. pb is not used, because the
* mirror sets the top currents.

.subckt pumreg_ea vin vss vref fb out comp nb pb ncas pcas

* tail, two units (1 uA)
xtail1 tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 0.5 uA a side in weak inversion for gm_ea near 9 uS
* 40 um2 a side keeps the pair's share of the offset near 1.8 mV sigma
xin_fb1 fold_ref fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_fb2 fold_ref fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_ref1 fold_out vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_ref2 fold_out vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS mirror, about 1.4 uA a side
* W/L of the PMOS unit, 64 um2 each to cut the mirror's offset share
xtop_ref1 fold_ref mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_ref2 fold_ref mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_out1 fold_out mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_out2 fold_out mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS cascodes, one per mirror device
xpcas_ref1 mirror pcas fold_ref vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas_ref2 mirror pcas fold_ref vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas_out1 out pcas fold_out vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas_out2 out pcas fold_out vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes
* W/L 20 so the output side carries the tens of microamperes that Cc draws from comp
* during a load step without comp falling below ground, where the sink junctions
* would take the current instead; the reference side matches it
xncas_ref1 mirror ncas comp_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xncas_ref2 mirror ncas comp_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xncas_out1 out ncas comp vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xncas_out2 out ncas comp vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS sinks, about 0.9 uA a side for gmc near 20 uS
* Each leg stacks two units at the unit's current density per W/L. The stack
* gives about four times the sink area per microampere and halves its offset share.
xsink_ref1_upper comp_ref nb sink_ref1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_ref1_lower sink_ref1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_ref2_upper comp_ref nb sink_ref2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_ref2_lower sink_ref2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_ref3_upper comp_ref nb sink_ref3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_ref3_lower sink_ref3 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_ref4_upper comp_ref nb sink_ref4 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_ref4_lower sink_ref4 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_out1_upper comp nb sink_out1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_out1_lower sink_out1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_out2_upper comp nb sink_out2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_out2_lower sink_out2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_out3_upper comp nb sink_out3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_out3_lower sink_out3 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_out4_upper comp nb sink_out4 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_out4_lower sink_out4 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw_tail tail vss 5f
cw_fold_ref fold_ref vss 10f
cw_fold_out fold_out vss 10f
cw_mirror mirror vss 15f
cw_comp_ref comp_ref vss 5f

.ends pumreg_ea
