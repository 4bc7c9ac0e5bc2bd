* fr_power_stage

* MIM row of eight 30 x 30 um units
.subckt fr_mim_row TOP BOT
XU0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XU7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends fr_mim_row

* Flying capacitor of 88 units (160 pF)
.subckt fr_flying_cap TOP BOT
XR0 TOP BOT fr_mim_row
XR1 TOP BOT fr_mim_row
XR2 TOP BOT fr_mim_row
XR3 TOP BOT fr_mim_row
XR4 TOP BOT fr_mim_row
XR5 TOP BOT fr_mim_row
XR6 TOP BOT fr_mim_row
XR7 TOP BOT fr_mim_row
XR8 TOP BOT fr_mim_row
XR9 TOP BOT fr_mim_row
XR10 TOP BOT fr_mim_row
.ends fr_flying_cap

* Binary throttle switch from VIN to a top plate
* The unit segment is W 0.42 L 0.5, so code 1 stays near 17 kohm at ff and limits the
* light-load packet. Segments 8 to 32 use L 0.15 at matched conductance, because long-L
* big segments would cost gate energy in every cycle. They are hvt, because a standard PMOS
* at L 0.15 leaks about 57 nA/um at ff, 85 C with VIN across it while the stage idles.
.subckt fr_throttle VIN TOP G0 G1 G2 G3 G4 G5
XM0 TOP G0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weight 1, sets the weakest code
XM1 TOP G1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; weight 2, twice the unit at its L
XM2 TOP G2 VIN VIN sky130_fd_pr__pfet_01v8 w=1.82 l=0.5 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 ; weight 4, four units at its L
XM3 TOP G3 VIN VIN sky130_fd_pr__pfet_01v8_hvt w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 ; weight 8 at L 0.15, hvt, matched in the R6 sweep
XM4 TOP G4 VIN VIN sky130_fd_pr__pfet_01v8_hvt w=3.05 l=0.15 nf=2 ad=0.4422 as=0.8845 pd=3.63 ps=7.26 ; weight 16, source strips on VIN
XM5 TOP G5 VIN VIN sky130_fd_pr__pfet_01v8_hvt w=6.2 l=0.15 nf=2 ad=0.899 as=1.798 pd=6.78 ps=13.56 ; weight 32, source strips on VIN
.ends fr_throttle

* Switch network, plates as ports for the on-resistance testbench
.subckt fr_stage_switches VIN VOUT VSS a1 b1 a2 b2
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G2_0 G2_1 G2_2 G2_3 G2_4 G2_5
+ G3N G3P G4N G4P G5N G5P G6N G6P G7 G8 G9N G9P G10

* Throttle switches S1 and S2
XS1 VIN a1 G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 fr_throttle
XS2 VIN a2 G2_0 G2_1 G2_2 G2_3 G2_4 G2_5 fr_throttle

* S3 to S6, halves on their own gates
* The NMOS halves carry VOUT up to 0.55 V. The lvt PMOS halves carry 1.0 V on 2/3, where a
* standard PMOS has almost no overdrive at ss, -40 C, 1.62 V.
XS3N a1 G3N VOUT VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; 1/3 and 1/2 phase 2 at 0.55 V, near 220 ohm at ss
XS3P a1 G3P VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 ; 2/3 phase 2 at 1.0 V, near 390 ohm at ss
XS4N a2 G4N VOUT VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1/4 phase 3 carries 2q at 0.35 V
XS4P a2 G4P VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; S4 never carries 1.0 V, so the PMOS half is kept small
XS5N b1 G5N VOUT VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; 1/2 phase 1 at 0.55 V
XS5P b1 G5P VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 ; 2/3 phase 1 loop near 810 ohm with S1 at ss, cheaper in gate energy than a stronger S1
XS6N b2 G6N VOUT VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1/4 phases 1 and 2 at 0.35 V, near 80 ohm at ss
XS6P b2 G6P VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 ; same loop as S5P on the other capacitor

* Ground switches S7 and S8
XS7 b1 G7 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; near 75 ohm at VSS and ss
XS8 b2 G8 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; 1/4 phase 3 carries 2q

* Mid-rail switches S9 and S10
* At ss, -40 C, 1.62 V the nodes sit at 2 VOUT (0.7 to 0.8 V) with under 0.3 V of overdrive,
* so both are lvt NMOS sized at that corner. The lvt bins start at W 0.42 per finger.
* Both gates toggle in every 1/4 cycle, so they are sized for the 1/4 output impedance at ss
* (846 ohm) with some margin rather than for the lowest resistance.
XS9N b1 G9N a2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 1/4 phase 1 at 2 VOUT, near 290 ohm at 0.75 V and ss
XS9P b1 G9P a2 VIN sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; 1/3 phase 1 at 2/3 VIN
XS10 a1 G10 a2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1/4 phase 2 at 2 VOUT, narrower leaves phase 2 unsettled at ss

.ends fr_stage_switches

.subckt fr_power_stage VIN VOUT VSS
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G2_0 G2_1 G2_2 G2_3 G2_4 G2_5
+ G3N G3P G4N G4P G5N G5P G6N G6P G7 G8 G9N G9P G10

* Flying capacitors, bottom plates on b1 and b2
XC1 a1 b1 fr_flying_cap
XC2 a2 b2 fr_flying_cap

* Switches
XSW VIN VOUT VSS a1 b1 a2 b2
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G2_0 G2_1 G2_2 G2_3 G2_4 G2_5
+ G3N G3P G4N G4P G5N G5P G6N G6P G7 G8 G9N G9P G10 fr_stage_switches

.ends fr_power_stage
