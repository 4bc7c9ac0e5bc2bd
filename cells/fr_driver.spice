* fr_driver and fr_driver_p

* Delayed copy of EN, slow on its rising edge only
* The pull-down of node x runs through a high-resistance poly resistor, so x falls in about
* a nanosecond and the delayed enable rises late. A PMOS resets x at once when EN falls. The
* resistor sets the dead time with almost no switched capacitance, where a long-channel
* device of the same delay would cost several times the gate energy in every cycle.
.subckt fr_delay EN END VDD VSS ldelay=190
XRP x EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; fast reset of x, hvt because it is off while the switch is on
XRN y EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the resistor limits the current
XR x y VSS sky130_fd_pr__res_high_po w=0.35 l={ldelay} ; about 175 kohm, its distributed RC sets the dead time
* Restore with long channels to limit the crowbar current on the slow edge of x
XSP END x VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, slow edge at the input
XSN END x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, slow edge at the input
* Estimate of the local wiring
CWX x VSS 0.5f
CWE END VSS 0.5f
.ends fr_delay

* NAND of EN and its delayed copy
.subckt fr_gate_nand EN END NB VDD VSS
XPA NB EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum hvt, drives one small stage
XPB NB END VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum hvt
XNA NB EN s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacked, twice the minimum
XNB s END VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacked, twice the minimum
CWN NB VSS 0.5f
.ends fr_gate_nand

* Driver of an NMOS gate, turn-on delayed
.subckt fr_driver EN G VDD VSS wn=1 wp=2 ldelay=190
XD EN END VDD VSS fr_delay ldelay={ldelay}
XN EN END NB VDD VSS fr_gate_nand
* Output stage sized for the switch gate
* Every PMOS at L 0.15 is hvt. A standard PMOS at that length leaks about 57 nA/um at ff,
* 85 C and 1.98 V, which is most of the idle current of 25 drivers.
XOP G NB VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; turn-on edge
XON G NB VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; turn-off edge
* Estimate of the route to the switch
CWG G VSS 2f
.ends fr_driver

* Driver of a PMOS gate, turn-on (falling G) delayed
.subckt fr_driver_p EN G VDD VSS wn=1 wp=2 ldelay=190
XD EN END VDD VSS fr_delay ldelay={ldelay}
XN EN END NB VDD VSS fr_gate_nand
* Middle inverter restores the polarity
XMP M NB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; taper between the NAND and the output, hvt for leakage
XMN M NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; taper between the NAND and the output
CWM M VSS 0.5f
* Output stage sized for the switch gate
XOP G M VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; turn-off edge
XON G M VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; turn-on edge
* Estimate of the route to the switch
CWG G VSS 2f
.ends fr_driver_p
