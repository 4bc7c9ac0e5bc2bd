* fr_comparator

* Inverter
.subckt fr_comparator_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} ; minimum unless a rail needs more
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} ; twice the NMOS for balanced edges
CY Y VSS 1f ; wire estimate
.ends fr_comparator_inv

* Two-input NAND
.subckt fr_comparator_nand2 A B Y VDD VSS
XMNA Y A MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.70 ; minimum, static or light loads
XMNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=0.70 ps=1.42 ; minimum, static or light loads
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one device pulls up
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one device pulls up
CY Y VSS 1f ; wire estimate
.ends fr_comparator_nand2

* Two-input NOR
.subckt fr_comparator_nor2 A B Y VDD VSS wn=0.42 wp=0.84
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} ; minimum, light loads
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} ; minimum, light loads
XMPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.14} pd={2*wp+0.58} ps={2*wp+0.28} ; stacked pair at twice the NMOS
XMPB Y B MID VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.14} pd={2*wp+0.58} ps={2*wp+0.28} ; stacked pair at twice the NMOS
CY Y VSS 1f ; wire estimate
.ends fr_comparator_nor2

* Positive DAC bit, pulls its capacitor down with RAIL while selected
.subckt fr_comparator_dac_pos D SIGNB RAIL BOT VDD VSS w=0.42
XSELB D SIGNB SELB VDD VSS fr_comparator_nand2
XSEL SELB SEL VDD VSS fr_comparator_inv
XMN RAIL SEL BOT VSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} ; wider on the two big bits only, to keep the rail light
XMP RAIL SELB BOT VDD sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} ; passes the high track level
XMH BOT SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an idle plate at its track level
.ends fr_comparator_dac_pos

* Negative DAC bit, pulls its capacitor on GM down with RAIL while selected
.subckt fr_comparator_dac_neg D SIGNB RAIL BOT VDD VSS w=0.42
XSEL D SIGNB SEL VDD VSS fr_comparator_nor2
XSELB SEL SELB VDD VSS fr_comparator_inv
XMN RAIL SEL BOT VSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} ; wider on the two big bits only, to keep the rail light
XMP RAIL SELB BOT VDD sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} ; passes the high track level
XMH BOT SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an idle plate at its track level
.ends fr_comparator_dac_neg

.subckt fr_comparator INP INM CLK D0 D1 D2 D3 D4 D5 D6 LOW RDY VDD VSS

* Clock phases
* CLKB and CLKD open the sampling switches before RAILD moves the DAC plates, so no DAC
* charge leaks to INP or INM. XCK3 drives up to 64 units on RAILD.
XCK1 CLK CLKB VDD VSS fr_comparator_inv
XCK2 CLKB CLKD VDD VSS fr_comparator_inv
XCK3 CLKD RAILD VDD VSS fr_comparator_inv wn=0.64 wp=1.28
XCK4 RAILD RAILX VDD VSS fr_comparator_inv
XCK5 RAILX DELAY VDD VSS fr_comparator_inv
XCK6 CLKB DELAY CLKT VDD VSS fr_comparator_nor2

* Tail gate delay
* The poly line holds the tail off for about 1 ns more while the DAC plates settle. XMTO pulls the
* gate down straight from CLKB, so the tail is off before the precharge starts.
XRT CLKT TAILG VSS sky130_fd_pr__res_high_po_0p35 l=200 ; sets the settling delay with the tail gate
XMTO TAILG CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; fast turn-off, light load on CLKB
CRD RAILD VSS 3f ; wire estimate, rail runs along the DAC
CTG TAILG VSS 1f ; wire estimate

* Sampling switches
* A native NMOS with an lvt PMOS conducts from 0 to 1.05 V at ss, -40 C, 1.62 V. INM is
* sampled exactly like INP, so the tail's kick lands on equal capacitance on both gates and
* gives no offset that follows the common mode.
XMSN INP CLKB GP VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shortest native L, tracks VOUT with the PMOS
XMSP INP CLKD GP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shortest lvt L, conducts at the top of the range
XMRN INM CLKB GM VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XMSN
XMRP INM CLKD GM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XMSP

* Sampling capacitor
* GP carries about 3.8 pF, so a 2.645 fF unit (1 x 1 um MIM) moved by the supply shifts it by
* about 1.25 mV at 1.8 V. The fixed part was set from the simulated step, because the pair's
* gate and the kick of the tail add to the plain capacitor ratio.
XCS1 GP VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCS2 GP VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
CGP GP VSS 5f ; wire estimate

* Dummy for the negative set's 64 units
XCPD GP VSS sky130_fd_pr__cap_mim_m3_1 w=9.05 l=9.05

* Reference side capacitor, with a dummy for the positive set's 63 units
XCR1 GM VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCR2 GM VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCRD GM VSS sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
CGM GM VSS 5f ; wire estimate

* Offset DAC
* A positive code pulls GP down and a negative code pulls GM down, both from RAILD, which
* falls after the sampling switches open. Every plate sits at VDD while CLK is low whatever
* the code, so the sampled charge never depends on the code, and a code change while CLK is
* high only moves the gates after the decision. Bits use exact multiples of the unit area in
* the model (unit arrays in layout).
XSIGNB D6 SIGNB VDD VSS fr_comparator_inv
XP0 D0 SIGNB RAILD BP0 VDD VSS fr_comparator_dac_pos
XP1 D1 SIGNB RAILD BP1 VDD VSS fr_comparator_dac_pos
XP2 D2 SIGNB RAILD BP2 VDD VSS fr_comparator_dac_pos
XP3 D3 SIGNB RAILD BP3 VDD VSS fr_comparator_dac_pos
XP4 D4 SIGNB RAILD BP4 VDD VSS fr_comparator_dac_pos w=0.84
XP5 D5 SIGNB RAILD BP5 VDD VSS fr_comparator_dac_pos w=0.84
XN0 D0 SIGNB RAILD BN0 VDD VSS fr_comparator_dac_neg
XN1 D1 SIGNB RAILD BN1 VDD VSS fr_comparator_dac_neg
XN2 D2 SIGNB RAILD BN2 VDD VSS fr_comparator_dac_neg
XN3 D3 SIGNB RAILD BN3 VDD VSS fr_comparator_dac_neg
XN4 D4 SIGNB RAILD BN4 VDD VSS fr_comparator_dac_neg w=0.84
XN5 D5 SIGNB RAILD BN5 VDD VSS fr_comparator_dac_neg w=0.84

* Sign unit, the extra LSB of a negative two's complement code
XMSGN RAILD D6 BS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one unit load
XMSGP RAILD SIGNB BS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one unit load
XMSGH BS D6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the idle plate high

* DAC capacitors, top plates on GP and GM
XCP0 GP BP0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCP1 GP BP1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15
XCP2 GP BP2 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XCP3 GP BP3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=4.45
XCP4 GP BP4 sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
XCP5 GP BP5 sky130_fd_pr__cap_mim_m3_1 w=4.45 l=9.05
XCN0 GM BN0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCN1 GM BN1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15
XCN2 GM BN2 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XCN3 GM BN3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=4.45
XCN4 GM BN4 sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
XCN5 GM BN5 sky130_fd_pr__cap_mim_m3_1 w=4.45 l=9.05
XCS GM BS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* Bottom plates to substrate
* Estimates of met3 over substrate for unit arrays (0.18 fF a unit) plus 1 fF of wire. The
* kit model carries no bottom-plate capacitance.
CBP0 BP0 VSS 1.2f
CBP1 BP1 VSS 1.4f
CBP2 BP2 VSS 1.7f
CBP3 BP3 VSS 2.4f
CBP4 BP4 VSS 3.9f
CBP5 BP5 VSS 6.8f
CBN0 BN0 VSS 1.2f
CBN1 BN1 VSS 1.4f
CBN2 BN2 VSS 1.7f
CBN3 BN3 VSS 2.4f
CBN4 BN4 VSS 3.9f
CBN5 BN5 VSS 6.8f
CBS BS VSS 1.2f

* Latch core
* The tail is weak on purpose. With a strong tail the native pair's overdrive follows the
* common mode, its gain falls near 1 at 1.0 V, and the latch's own mismatch then moved the
* trimmed threshold by up to 13 mV between 0.55 and 1.0 V.
XMT TAIL TAILG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak on purpose, keeps the pair gain up at 1.0 V
XM1 DP GP TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; native pair, longest binned L, area traded against tail energy
XM2 DM GM TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; native pair, longest binned L, area traded against tail energy
XM3 OUTP OUTM DP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; latch NMOS, longer L for matching
XM4 OUTM OUTP DM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; latch NMOS, longer L for matching
XM5 OUTP OUTM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; latch PMOS, longer L for matching
XM6 OUTM OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; latch PMOS, longer L for matching
XM7 OUTP CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge, minimum
XM8 OUTM CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge, minimum
XM9 DP CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge, minimum
XM10 DM CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge, minimum
CDP DP VSS 1f ; wire estimate
CDM DM VSS 1f ; wire estimate
COP OUTP VSS 1f ; wire estimate
COM OUTM VSS 1f ; wire estimate
CTL TAIL VSS 1f ; wire estimate

* Output latch and ready
* Equal inverters isolate OUTP and OUTM from the SR latch. Loading them with the latch directly
* let its stored state steer the next decision by several mV at tt.
XOP OUTP ABOVE VDD VSS fr_comparator_inv
XOM OUTM BELOW VDD VSS fr_comparator_inv
XSR1 BELOW LOW LOWB VDD VSS fr_comparator_nor2
XSR2 ABOVE LOWB LOW VDD VSS fr_comparator_nor2
XRDY OUTP OUTM RDY VDD VSS fr_comparator_nand2
CLOW LOW VSS 3f ; wire estimate to the next cell
CRDY RDY VSS 3f ; wire estimate to the next cell

.ends fr_comparator
