* pumreg gate driver, unity-gain current-mirror amplifier with slew-rate enhancement

* A PMOS-input current-mirror amplifier in unity gain drives the pass gate, with its
* inverting input fed from out through a 0.36 V down-shift, so out = in + 0.36 V. Its tail
* grows with the pass current through the sense copy. A quarter of the input device (M1b)
* feeds the Mn detector directly, with only n2's capacitance between the pair and Mn, and a
* release boost lifts in while vout rises fast, and an up-step boost pulls out down while
* vout falls fast. While fb is more than about 0.3 V below vref, a soft start keeps Mn and
* the up-step boost off and pulls in down.

.subckt pumreg_driver vin vss vout in out outsense isense psense fb vref nb pb

* tail, fixed part (3 units, 1.5 uA)
xtail1 tail pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, load-scaled part, 9 units on the psense diode of 3, so 3 x isense
* The driver's Gm then follows gm_pass, which keeps its pole above the minor loop's
* crossover at 5 mA. w=8 l=1 stays saturated at 25 uA a unit at dropout.
xtails1 tail psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtails2 tail psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtails3 tail psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtails4 tail psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtails5 tail psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtails6 tail psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtails7 tail psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtails8 tail psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtails9 tail psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, W/L 800, near weak inversion up to 40 uA a side
* The input side is split by fingers: 12 into Ma1 and 4 (M1b) straight into n2.
xm1 da1 in tail vin sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=12 ad=43.5 as=48.75 pd=315 ps=352.5
xm2 da2 shift tail vin sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=16 ad=58 as=65 pd=420 ps=470

* active loads, one unit per quarter of each input device
* Ma1 and Ma2 then run at one current density, so every copy below is a unit ratio.
* Every unit on da1 and da2 is w=2 l=1: at w=4 l=2 their poles held the driver's own margin
* at 5 mA to 40.7 deg. A shorter pmir mirror would do the same but costs the 10 kHz rejection,
* because the pull-up's output resistance is what lets vin reach the gate.
xma1_1 da1 da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma1_2 da1 da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma1_3 da1 da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2_1 da2 da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2_2 da2 da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2_3 da2 da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2_4 da2 da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-down, 4 x Ma1, so 3 x M1
xmdn1 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn2 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn3 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn4 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn5 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn6 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn7 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn8 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn9 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn10 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn11 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn12 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 3 x Ma2 into the top mirror
xmup1 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup2 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup3 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup4 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup5 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup6 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup7 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup8 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup9 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup10 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup11 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup12 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top mirror 1:1 to the pull-up
xmpd1 pmir pmir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd2 pmir pmir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd3 pmir pmir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd4 pmir pmir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd5 pmir pmir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd6 pmir pmir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpu1 out pmir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpu2 out pmir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpu3 out pmir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpu4 out pmir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpu5 out pmir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpu6 out pmir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* down-shift, 6 x 120 kOhm at 0.5 uA, from the feedback pin
* At ss_2v2_70C and 5 mA the gate sits at 1.13 V, and with a 0.5 V shift ea_out had to reach
* 0.63 V, at the floor of the EA's output, so the up step saturated there.
* Half the current of the first cut pays for the n2 copies of the up-step detector. The
* segments are half as wide and not twice as long: at w = 1 um l = 368 um their capacitance to
* the substrate cost 0.6 deg of main-loop margin at ss_2v2_70C and 5 mA.
xrs1 outsense rs1 vss sky130_fd_pr__res_high_po w=0.5 l=184
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.5 l=184
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.5 l=184
xrs4 rs3 rs4 vss sky130_fd_pr__res_high_po w=0.5 l=184
xrs5 rs4 rs5 vss sky130_fd_pr__res_high_po w=0.5 l=184
xrs6 rs5 shift vss sky130_fd_pr__res_high_po w=0.5 l=184
xshift1 shift nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The shift current is fed back into out from a matched unit. Without it the pull-up carries
* the shift current on top of the pull-down's at rest, which unbalances Ma1 and Ma2 and eats
* the SRE margin.
xshfeed1 out pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bypass, about 1.8 pF, several times the M2 gate so the shift is flat through the driver's crossover
xcshift outsense shift sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* pass current sense diode (3 units)
xsns1 isense isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsns2 isense isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsns3 isense isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* isense copy to the top
* It is not cut during the soft start. With the soft start no longer latched, a cut tail gave
* a second DC state at 5 mA (vout at -5 V, busy high, the driver too weak to pull the gate
* down), and the operating points of stb and psrr landed on it. The copies still sit behind
* the old switch's device, now with its gate on vin: without it the up-step dip at ss_2v2_70C
* grew from 176.5 to 181.0 mV (copies of one loadstep run folder).
xcnv1 cnv isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnv2 cnv isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnv3 cnv isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnvcas psense vin cnv vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsns1 psense psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsns2 psense psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsns3 psense psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* soft-start comparator
* Msf is 64 times stronger than Msr and its load mirror is 1:2, so sscmp is high while fb is
* more than 0.3 to 0.35 V below vref. sscmp is held high by a weak pull-up while both inputs
* are low. The comparator is not latched: if the supply ramp carries vout past the threshold
* before the loop is up, the output falls back and busy returns, so the start-up pull is
* there until the loop holds vout (a latch set by the ramp left vout to climb on the EA's
* own current, 60 us at ss_2v2_0C with the drawn wiring). One bias unit, always on.
xsstail sstail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf sscmp fb sstail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsr ssref vref sstail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssd1 ssref ssref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssd2 ssref ssref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsso sscmp ssref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsspu sscmp pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sscmp rides up with vin during the supply ramp and enable stays low
xssbusy sscmp vin sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xssen enable vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* start-up pull on in, 2 uA while busy
* The EA alone lifts vout at its tail current over Cc_n and Cc_p, about 0.05 V/us, which took
* 60 us from the 10 us ramp. The pull stops once fb is within about 0.3 V of vref.
xsspull in busy sspull vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsspull_unit1 sspull nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsspull_unit2 sspull nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsspull_unit3 sspull nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsspull_unit4 sspull nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable, inverse of sscmp, and busy, inverse of enable
* At rest sscmp sits on Msf's source, about 0.13 V, and the busy-gated devices leaked enough
* at that level to slow upth (366 mV load steps in mismatch at ss_2v2_70C), so busy comes
* from a CMOS inverter and is at ground. A load step dips fb by about 0.1 V, a third of the
* threshold, so busy stays low in it and the driver keeps its full strength.
* The inverter's pair has the size of the enable pull-down; it only drives gates.
xssinvn enable sscmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssinvp enable pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbusyn busy enable vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbusyp busy enable vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slew-rate enhancement

* Mn detector: M1b sources I3 = M1/4 into n2 and Md6 sinks I4 = 3 Ma2 units = 3/4 M2, so
* Mn stays off while M1 < 3 M2 (about 40 mV at the input in weak inversion). Two units left
* Mn up to 0.94 uA at rest in 30 samples at ff_3v3_0C with the short mirror units. I3 comes off the
* pair itself, so nothing sits between an input step and n2 but n2's own capacitance.
* n2 also takes two copies of the up-step detector diode against two bias units (below).
xm1b n2 in tail vin sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=14.5 as=16.25 pd=105 ps=117.5
xmd6_1 n2 da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd6_2 n2 da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd6_3 n2 da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mn mirrors the excess of I3 over I4 from the Mcn diode, about 50 to 1 with Mn's short channel
xmcn n2 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn out n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* soft start holds Mn off
xmnoff n2 busy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mp detector: Md1 copies one Ma1 unit (M1/4) into the Md3 diode, Md4 sources I1 = 4 x that
* = M1 into n1, and Md5 sinks I2 = 3 Ma2 units = 3/4 M2, so Mp fires once M2 > 4/3 M1. I1 comes
* from vin and not from the pair, so n1 stays high when in is far below the tail (start-up).
xmd1 sd3 da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3 sd3 sd3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4_1 n1 sd3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4_2 n1 sd3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4_3 n1 sd3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4_4 n1 sd3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd5_1 n1 da2 lim1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd5_2 n1 da2 lim1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd5_3 n1 da2 lim1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* I2 limit, 12 units (6 uA), keeps Mp near 150 uA at heavy load
xlim1_1 lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1_2 lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1_3 lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1_4 lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1_5 lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1_6 lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1_7 lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1_8 lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1_9 lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1_10 lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1_11 lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1_12 lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mp mirrors the excess of I2 over I1 from the Mcp diode, 24 to 1
xmcp n1 n1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp out n1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* n1 ceiling and n2 floor, each a follower off two bias units in series (about half a unit)
* The wide diode has 100 times the W/L of Mcp (40 times Mcn's on the floor side), and the
* narrow diode 2 times the follower's, so at rest n1 sits a little over 100 mV and n2 about
* 70 mV short of its drive diode's threshold and has little to swing when an imbalance comes.
* The feeds ran at a whole unit with diodes of twice the width until the n2 copies of the
* up-step detector needed their 1 uA.
xceil_feed1 pceil nb ceil_feed vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xceil_feed2 ceil_feed nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xceil_top pceil pceil pceil_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xceil_wide pceil_mid pceil_mid vin vin sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xceil n1 pceil vss vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloor_feed1 nfloor pb floor_feed vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfloor_feed2 floor_feed pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfloor_top nfloor nfloor nfloor_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfloor_wide nfloor_mid nfloor_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfloor vin nfloor n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads of the SRE nets, kept here so they go with it
cw_n1 n1 vss 61f
cw_n2 n2 vss 89f
cw_upb upb vss 31f
cw_upth upth vss 11f

* up-step boost
* A 5.4 pF MIM from vout pulls on the Mud diode (top plate on upb, so that the bottom plate's
* capacitance to the substrate sits on vout), which rests at one bias unit. Its copy Muc
* is compared with 1.75 units (Muth2 at w 1.5), so upth stays low and Mun off until vout falls
* faster than about 0.1 V/us, which only a load step does. Muc's drain voltage puts it 1.1 to
* 1.2 times over Mud at rest, so 1.5 and 1.25 units let Mun conduct at rest in mismatch
* samples (up to 2.9 uA and 347 uA in 30 at tt_2v8_27C). Mun then pulls out down at once,
* without waiting for the EA and the pair, and lets go as soon as the pass current has caught
* up with the load.
* upth must stay small: 11 fF of wiring on it took the up-step dip at ss_2v2_70C from 177 to
* 209 mV, so Mun is short (less gate) and its soft-start device is minimum width. Mun above
* W/L 4 rang at ss_2v2_70C, and 1.8 pF gave 182 mV there against 175 mV with 5.4 pF.
* Mun at W/L 4 also rang at ff_2v2_70C (25 MHz, Mun firing and the driver pulling the gate
* back in turn), 185 mV and up to 348 mV in mismatch. W/L 3 settles there (170 mV).
* The diode and copy at W = 8 um gave 175 mV with the drawn wiring, against 186 mV at 4 um.
xcup1 upb vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcup2 upb vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcup3 upb vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xud upb upb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xurest upb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc upth upb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xuth1 upth nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuth2 upth nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58

* soft start holds Mun off, since the bias and the threshold units are not up during the
* supply ramp, and Mun would hold the gate low and let vout follow vin.
xunoff upth busy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xun out upth vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Mn's share of the up step, two Mud copies into n2 against two units
* In the class-AB loop the gate follows ea_out, and the pair only passes the 2:1 threshold
* about 50 ns into the edge, when Mun is already pulling the gate down and turns the pair
* over. I3 alone never moved n2 (about 110 fF) the 290 mV that Mn needs for 10 uA at
* ss_2v2_70C. The copies charge n2 from the start of the fall: one fired Mn at 59 ns there,
* two at 53 ns (55 ns drawn). The two units take the copies' rest current, so n2 rests where
* it did without them and Md6's margin over M1b still holds Mn off. With 1.75 units (w 1.5
* for the second) Mn carried 0.29 uA at rest at tt_2v8_27C and 0.56 uA at ff_3v3_0C.
xucn1 n2 upb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xucn2 n2 upb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xucnth1 n2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xucnth2 n2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* end of slew-rate enhancement

* release boost
* A 9 pF MIM from vout charges the Mbd diode, which Mbr (xbrest) rests at isense/57. Its
* copy Mbc is compared with Mbt (xbth, 1.11 times Mbr's W/L) plus one bias unit, and the excess
* flows in Mbp and is copied 32 times by Mb into in, which lifts the gate at a release. Mbr and
* Mbt are long and wide (w 1.26 and 1.4, l 3): at w 0.42 and 0.63, l 1, mismatch and Mbr's
* drain voltage let Mb conduct at rest at 3.3 V in 1 of 30 samples and stick the output.
* Mbd and Mbc sit on equal isense/3 limits, so the boost can only act from a heavy load, where
* a release starts, and a fast rise of vout at light load (the bounce after an up step) can't
* pull in to vin.
* At rest Mbp and Mb carry leakage only.
* Mb's delay sets the release overshoot, and it moves with the threshold's mismatch: with
* 5.4 pF, 2 of 20 samples went over 180 mV. 9 pF fires it sooner (at most 175 mV over 20). Mb
* at 0.5, 0.75 and 1.5 times and a threshold pair at four times the area did worse.
xcboost1 boost vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcboost2 boost vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcboost3 boost vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcboost4 boost vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcboost5 boost vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbrest boost psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=3 ad=0.365 as=0.365 pd=3.1 ps=3.1
xbd boost boost bdlim vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbdlim bdlim isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbc bth boost blim vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xblim blim isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbth bth psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbfloor1 bth pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp bth bth vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb in bth vin vin sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* wire loads, each net's total from the extraction of the drawn cell (make extract), put to vss
* The sign-off runs the extracted cell; these stand in for its wiring where the schematic runs
* (--schematic, and the copy without SRE). upb, boost and shift leave out the part across their
* own MIM capacitors.
cw_out out vss 85f
cw_in in vss 69f
cw_tail tail vss 121f
cw_da1 da1 vss 89f
cw_da2 da2 vss 116f
cw_pmir pmir vss 81f
cw_shift shift vss 96f
cw_psense psense vss 93f
cw_isense isense vss 26f
cw_boost boost vss 81f
cw_bth bth vss 17f
cw_sscmp sscmp vss 110f
cw_busy busy vss 58f
cw_enable enable vss 111f

.ends pumreg_driver
