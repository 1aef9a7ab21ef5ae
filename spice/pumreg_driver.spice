* pumreg gate driver, unity-gain current-mirror amplifier with slew-rate enhancement

* A PMOS-input current-mirror amplifier in unity gain drives the pass gate, with its
* inverting input fed from out through a 0.5 V down-shift, so out = in + 0.5 V.
* The tail grows with the pass current through the 1/100 sense copy (isense). The SRE compares
* a copy of each active-load current with a copy of the other one, so Mp and Mn stay off while
* Ma1 and Ma2 are within 4:3 of each other at any load, and a one-shot soft start keeps Mn off
* and the tail at its fixed part until fb first nears vref.

.subckt pumreg_driver vin vss in out outsense isense fb vref nb pb

* tail, fixed part (3 units, 1.5 uA)
xtail1 tail pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, load-scaled part (3 of 3 units, equal to isense)
* w=8 l=1 keeps the copy saturated at 25 uA a unit with the tail 0.55 V below vin at dropout
xtails1 tail psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtails2 tail psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtails3 tail psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, W/L 800 keeps it near weak inversion up to 40 uA a side
xm1 da1 in tail vin sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=16 ad=58 as=65 pd=420 ps=470
xm2 da2 shift tail vin sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=16 ad=58 as=65 pd=420 ps=470

* active loads Ma1, Ma2 (2 units each)
xma1a da1 da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma1b da1 da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma2a da2 da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma2b da2 da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-down, 3 x Ma1
xmdn1 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn2 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn3 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn4 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn5 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn6 out da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 3 x Ma2 into the top mirror
xmup1 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmup2 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmup3 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmup4 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmup5 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmup6 pmir da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

* down-shift, 8 x 60 kOhm at 1 uA, from the feedback pin
xrs1 outsense rs1 vss sky130_fd_pr__res_high_po w=1 l=184
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=1 l=184
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po w=1 l=184
xrs4 rs3 rs4 vss sky130_fd_pr__res_high_po w=1 l=184
xrs5 rs4 rs5 vss sky130_fd_pr__res_high_po w=1 l=184
xrs6 rs5 rs6 vss sky130_fd_pr__res_high_po w=1 l=184
xrs7 rs6 rs7 vss sky130_fd_pr__res_high_po w=1 l=184
xrs8 rs7 shift vss sky130_fd_pr__res_high_po w=1 l=184
xshift1 shift nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshift2 shift nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The shift current is fed back into out from two matched units. Without them the pull-up
* carries 1 uA more than the pull-down at rest, which unbalances Ma1 and Ma2 and eats the SRE margin.
xshfeed1 out pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshfeed2 out pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bypass, about 1.8 pF, several times the M2 gate so the shift is flat through the driver's crossover
xcshift outsense shift sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* pass current sense diode (3 units)
xsns1 isense isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsns2 isense isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsns3 isense isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* isense copy to the top, cut off by the soft start
xcnv1 cnv isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnv2 cnv isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnv3 cnv isense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch psense enable cnv vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsns1 psense psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsns2 psense psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsns3 psense psense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* soft-start comparator
* Msf is 64 times stronger than Msr and its load mirror is 1:2, so busy falls once fb is
* 0.3 to 0.35 V below vref. busy is held high by a weak pull-up while both inputs are low.
* The comparator is supplied through xsstop, which opens once the latch is set. Gating
* its tail instead leaves a path backwards through Msf into the latched busy node.
xsstop sstop enable vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsstail sstail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf busy fb sstail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsr ssref vref sstail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssd1 ssref ssref sstop vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssd2 ssref ssref sstop vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsso busy ssref sstop vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsspu busy pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* busy rides up with vin during the supply ramp and enable stays low, so the latch
* always powers up unset
xssbusy busy vin sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xssen enable vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* enable, inverse of busy, latches busy low once set
* Nothing resets the latch while vin is up, so a later dip of fb in a load step leaves
* the driver at full strength.
xssinvn enable busy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssinvp enable pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsslatch busy enable vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slew-rate enhancement

* Md1 copies half of Ma1 into the Md3 diode
* Each detector sources a copy of Ma1 against a sink copying Ma2, so its threshold is a
* ratio of the two active loads and follows the tail at every load.
xmd1 sd3 da1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3 sd3 sd3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* n1, Md4 sources I1 = 2 Ma1 and Md5 sinks I2 = 1.5 Ma2
xmd4a n1 sd3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd4b n1 sd3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd4c n1 sd3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd4d n1 sd3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd5a n1 da2 lim1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd5b n1 da2 lim1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd5c n1 da2 lim1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* I2 limit, 12 units (6 uA)
* The limit keeps Mp near 150 uA at heavy load, where the class-A stage is already strong.
* Its triode drop at light load lowers I2 a little, which only widens the 4:3 margin.
xlim1a lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1b lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1c lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1d lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1e lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1f lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1g lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1h lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1i lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1j lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1k lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim1l lim1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mp mirrors the excess of I2 over I1 from the Mcp diode, 24 to 1
* The diode holds n1 about a volt below vin while Mp is on, so n1 has little to recover
* when the excess ends and Mp shuts off in a few ns.
xmcp n1 n1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp out n1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* n2, Md2 sources I3 = 1.5 Ma1 and Md6 sinks I4 = 2 Ma2
xmd2a n2 sd3 lim2 vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2b n2 sd3 lim2 vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2c n2 sd3 lim2 vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd6a n2 da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd6b n2 da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd6c n2 da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd6d n2 da2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* I3 limit, 12 units (6 uA), as for I2
xlim2a lim2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim2b lim2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim2c lim2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim2d lim2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim2e lim2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim2f lim2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim2g lim2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim2h lim2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim2i lim2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim2j lim2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim2k lim2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim2l lim2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mn mirrors the excess of I3 over I4 from the Mcn diode, 24 to 1
* 6 uA at most gives about 150 uA, enough for 0.3 V in 30 ns on the gate
xmcn n2 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xmn out n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* soft start holds Mn off
xmnoff n2 busy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads of the SRE nets, kept here so they go with it
cw_n1 n1 vss 5f
cw_n2 n2 vss 5f
cw_sd3 sd3 vss 5f

* end of slew-rate enhancement

* estimated wire loads
cw_out out vss 30f
cw_tail tail vss 10f
cw_da1 da1 vss 10f
cw_da2 da2 vss 10f
cw_pmir pmir vss 10f
cw_shift shift vss 10f
cw_psense psense vss 10f
cw_isense isense vss 10f

.ends pumreg_driver
