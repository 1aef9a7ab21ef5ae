* pumreg error amplifier, NMOS-input folded cascode with class-AB current-buffer compensation

* The fb half of the pair folds into the diode side of the PMOS mirror, so out rises
* when fb rises above vref. Cc_n from vout lands on comp, the source of the output-side
* NMOS cascode, and Cc_p on fold_out, the source of the PMOS cascode, so a fall of vout
* pulls out down through one cascode and a rise pushes it up through the other. pb is
* not used, because the mirror sets the top currents.

.subckt pumreg_ea vin vss vref fb vout out psense nb pb ncas pcas

* tail, one unit (0.5 uA)
xtail1 tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 0.25 uA a side in weak inversion for gm_ea near 7 uS
* 40 um2 a side keeps the pair's share of the offset near 1.8 mV sigma
xin_fb1 fold_ref fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_fb2 fold_ref fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_ref1 fold_out vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_ref2 fold_out vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS mirror, about 2 uA a side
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

* NMOS sinks, about 2 uA a side
* Each leg stacks two double-width units. The fold current sets the cascodes' gm, which
* moves the current buffer's pole above the minor loop's crossover: one unit width gave
* 52 degrees at 0.05 mA, the double width 67 degrees and a 50 mV smaller up-step dip.
xsink_ref1_upper comp_ref nb sink_ref1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_ref1_lower sink_ref1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_ref2_upper comp_ref nb sink_ref2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_ref2_lower sink_ref2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_ref3_upper comp_ref nb sink_ref3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_ref3_lower sink_ref3 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_ref4_upper comp_ref nb sink_ref4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_ref4_lower sink_ref4 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_out1_upper comp nb sink_out1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_out1_lower sink_out1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_out2_upper comp nb sink_out2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_out2_lower sink_out2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_out3_upper comp nb sink_out3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_out3_lower sink_out3 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_out4_upper comp nb sink_out4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_out4_lower sink_out4 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cc_n, vout into comp, carries the up step (7.2 pF)
xccn1 comp vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn2 comp vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn3 comp vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn4 comp vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Cc_p, vout into fold_out, carries the release (3.6 pF)
xccp1 fold_out vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccp2 fold_out vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* fold_ref to vss, equal to Cc_p, so both fold branches see the same capacitance at 10 kHz
xcfr1 fold_ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfr2 fold_ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* damping of comp, fold_out and fold_ref, 11 kOhm and 1.8 pF each
* The three match, so the fold branches stay balanced at 10 kHz.
xrcd comp comp_damp vss sky130_fd_pr__res_high_po w=1 l=34
xccd comp_damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrfd fold_out fold_damp vss sky130_fd_pr__res_high_po w=1 l=34
xcfd fold_damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrfr fold_ref fold_ref_damp vss sky130_fd_pr__res_high_po w=1 l=34
xcfrd fold_ref_damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* out damping, 7.2 pF to vin behind a resistance that falls with the load
* It damps the minor loop through Cc_n, the driver and the pass device, whose crossover
* follows gm_pass. A fixed 6.9 kOhm held 5 mA but left 41 degrees near 0.2 mA, and 20 kOhm
* held the light loads but left 23 degrees at 5 mA. Rd keeps about 20 kOhm at light load,
* and the triode, gated from the driver's sense diode, adds conductance with the load: about
* 17 kOhm in all at 0.05 mA, 14 kOhm at 0.2 mA and 5.3 kOhm at 5 mA (tt). damp carries no DC
* current, so the triode sits at zero drain voltage.
xcd1 out damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd2 out damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd3 out damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd4 out damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd damp vin vss sky130_fd_pr__res_high_po w=1 l=62
xrdt damp psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* estimated wire loads
cw_tail tail vss 5f
cw_fold_ref fold_ref vss 10f
cw_fold_out fold_out vss 10f
cw_mirror mirror vss 15f
cw_comp_ref comp_ref vss 5f
cw_psense psense vss 5f

.ends pumreg_ea
