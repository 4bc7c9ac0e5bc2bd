* fr_comparator

* Inverter
.subckt fr_comparator_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} ; minimum
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} ; twice the NMOS for balanced edges
CY Y VSS 1f ; wire estimate
.ends fr_comparator_inv

* Two-input NAND
.subckt fr_comparator_nand2 A B Y VDD VSS wn=0.42
XMNA Y A MID VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.14} pd={2*wn+0.58} ps={wn+0.28} ; minimum unless it drives a rail
XMNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.14} as={wn*0.29} pd={wn+0.28} ps={2*wn+0.58} ; minimum unless it drives a rail
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one device pulls up
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one device pulls up
CY Y VSS 1f ; wire estimate
.ends fr_comparator_nand2

* Three-input NAND
.subckt fr_comparator_nand3 A B C Y VDD VSS
XMNA Y A MID1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.70 ; minimum, two units of load
XMNB MID1 B MID2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.70 ps=0.70 ; minimum, two units of load
XMNC MID2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=0.70 ps=1.42 ; minimum, two units of load
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one device pulls up
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hvt, static input, low leakage
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hvt, slow input, low leakage
.ends fr_comparator_nand3

* Output gates
* They sit after the latch and toggle once a period, so hvt PMOS cost little delay and cut
* their leakage at ff and 85 C.
.subckt fr_comparator_out_inv A Y VDD VSS wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} ; hvt, low leakage
CY Y VSS 1f ; wire estimate
.ends fr_comparator_out_inv

.subckt fr_comparator_out_nor2 A B Y VDD VSS wp=0.84
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMPA MID A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.14} pd={2*wp+0.58} ps={wp+0.28} ; stacked pair, hvt
XMPB Y B MID VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.14} as={wp*0.29} pd={wp+0.28} ps={2*wp+0.58} ; stacked pair, hvt
CY Y VSS 1f ; wire estimate
.ends fr_comparator_out_nor2

* Static gates for the DAC selects
* The offset code is static while running, so these gates use hvt PMOS and L 0.5 NMOS to
* keep their leakage down at ff and 85 C. Their speed does not matter.
.subckt fr_comparator_static_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, low leakage
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hvt, low leakage
.ends fr_comparator_static_inv

.subckt fr_comparator_static_nand2 A B Y VDD VSS
XMNA Y A MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0588 pd=1.42 ps=0.70 ; long L, low leakage
XMNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0588 as=0.1218 pd=0.70 ps=1.42 ; long L, low leakage
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hvt, low leakage
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hvt, low leakage
.ends fr_comparator_static_nand2

.subckt fr_comparator_static_nor2 A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, low leakage
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, low leakage
XMPA MID A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.70 ; hvt, low leakage
XMPB Y B MID VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=0.70 ps=1.42 ; hvt, low leakage
.ends fr_comparator_static_nor2

.subckt fr_comparator_static_nor3 A B C Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, low leakage
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, low leakage
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, low leakage
XMPA MID1 A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.70 ; hvt, low leakage
XMPB MID2 B MID1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.70 ps=0.70 ; hvt, low leakage
XMPC Y C MID2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=0.70 ps=1.42 ; hvt, low leakage
.ends fr_comparator_static_nor3

* Positive DAC bit, pulls its capacitor down with RAIL while selected
.subckt fr_comparator_dac_pos D SIGNB RAIL BOT VDD VSS w=0.42
XSELB D SIGNB SELB VDD VSS fr_comparator_static_nand2
XSEL SELB SEL VDD VSS fr_comparator_static_inv
XMN RAIL SEL BOT VSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} ; minimum except on the two large bits
XMP RAIL SELB BOT VDD sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} ; passes the high track level
XMH BOT SEL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an idle plate high, hvt for leakage
.ends fr_comparator_dac_pos

* Negative DAC bit, pulls its capacitor on GM down with RAIL while selected
.subckt fr_comparator_dac_neg D SIGNB RAIL BOT VDD VSS w=0.42
XSEL D SIGNB SEL VDD VSS fr_comparator_static_nor2
XSELB SEL SELB VDD VSS fr_comparator_static_inv
XMN RAIL SEL BOT VSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} ; minimum except on the two large bits
XMP RAIL SELB BOT VDD sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} ; passes the high track level
XMH BOT SEL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an idle plate high, hvt for leakage
.ends fr_comparator_dac_neg

* Unit capacitor and its binary groups, plate first
.subckt fr_comparator_cap1 PLATE GATE VSS
XC PLATE GATE VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
.ends fr_comparator_cap1
.subckt fr_comparator_cap2 PLATE GATE VSS
XA PLATE GATE VSS fr_comparator_cap1
XB PLATE GATE VSS fr_comparator_cap1
.ends fr_comparator_cap2
.subckt fr_comparator_cap4 PLATE GATE VSS
XA PLATE GATE VSS fr_comparator_cap2
XB PLATE GATE VSS fr_comparator_cap2
.ends fr_comparator_cap4
.subckt fr_comparator_cap8 PLATE GATE VSS
XA PLATE GATE VSS fr_comparator_cap4
XB PLATE GATE VSS fr_comparator_cap4
.ends fr_comparator_cap8
.subckt fr_comparator_cap16 PLATE GATE VSS
XA PLATE GATE VSS fr_comparator_cap8
XB PLATE GATE VSS fr_comparator_cap8
.ends fr_comparator_cap16
.subckt fr_comparator_cap32 PLATE GATE VSS
XA PLATE GATE VSS fr_comparator_cap16
XB PLATE GATE VSS fr_comparator_cap16
.ends fr_comparator_cap32

.subckt fr_comparator INP INM CLK D0 D1 D2 D3 D4 D5 D6 HYST LOW BELOW ABOVE VDD VSS

* Clock phases
* CLKB opens the NMOS sampling switches, CLKD opens the PMOS switches, ends the precharge
* and drops the DAC rails, and LATE starts the tail once the rails have fallen.
XCK1 CLK CLKB VDD VSS fr_comparator_inv
XCK2 CLKB CLKD VDD VSS fr_comparator_inv
XCK3 CLKD LATE VDD VSS fr_comparator_inv wp=0.42 ; minimum, drives one inverter

* Tail gate, an inverter of LATE
* The tail must not conduct before the DAC plates have moved, so it waits for LATE. Its
* pull-up runs through a PMOS of L 1 um with its gate on VSS. Longer pull-ups (L 4 and 8 um)
* let the pair integrate in weak inversion before the plates settled, and the step at 1.0 V
* common mode fell by 1.7% and 4.8% against 0.35 V.
XTGN TAILG LATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XTGW TGW VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; limits the turn-on edge, static gate costs no charge
XTGP TAILG LATE TGW VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum gate load on LATE
CTG TAILG VSS 1f ; wire estimate

* Positive rail enable, high while any of D0 to D5 is selected with D6 low
XNONELO D0 D1 D2 NONELO VDD VSS fr_comparator_static_nor3
XNONEHI D3 D4 D5 NONEHI VDD VSS fr_comparator_static_nor3
XANY NONELO NONEHI ANY VDD VSS fr_comparator_static_nand2
XENPB ANY SIGNB ENPB VDD VSS fr_comparator_static_nand2
XENP ENPB ENP VDD VSS fr_comparator_static_inv

* DAC rails
* Each rail falls only when one of its plates is selected, so neither moves at code 0. The
* rail pull-downs and the two large bits' switches are doubled, so the plates settle
* before the pair has integrated much. With minimum devices the step fell from 1.22 mV at
* 0.35 V to 0.98 mV at 1.0 V, because the strong pair at 1.0 V decided on a partial step.
XRP CLKD ENP RAILP VDD VSS fr_comparator_nand2 wn=0.84
XRN CLKD D6 RAILN VDD VSS fr_comparator_nand2 wn=0.84
CRP RAILP VSS 1f ; wire estimate
CRN RAILN VSS 1f ; wire estimate

* Sampling switches
* A native NMOS with an lvt PMOS conducts from 0 to 1.05 V at ss, -40 C, 1.62 V. INM is
* sampled exactly like INP, so the tail's kick lands on equal capacitance on both gates.
XMSN INP CLKB GP VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; shortest native L, tracks VOUT with the PMOS
XMSP INP CLKD GP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; shortest lvt L, conducts at the top of the range
XMRN INM CLKB GM VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches XMSN
XMRP INM CLKD GM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches XMSP

* Sampling capacitors
* GP carries about 1.09 pF in all, so one 0.78 fF unit moved by the supply shifts it by
* about 1.29 mV at 1.8 V.
XCS GP VSS sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCR GM VSS sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
CGP GP VSS 3f ; wire estimate
CGM GM VSS 3f ; wire estimate

* Offset DAC
* A positive code pulls GP down and a negative code pulls GM down, both after the sampling
* switches open. Every plate sits at VDD while CLK is low whatever the code.
XSIGNB D6 SIGNB VDD VSS fr_comparator_static_inv
XP0 D0 SIGNB RAILP BP0 VDD VSS fr_comparator_dac_pos
XP1 D1 SIGNB RAILP BP1 VDD VSS fr_comparator_dac_pos
XP2 D2 SIGNB RAILP BP2 VDD VSS fr_comparator_dac_pos
XP3 D3 SIGNB RAILP BP3 VDD VSS fr_comparator_dac_pos
XP4 D4 SIGNB RAILP BP4 VDD VSS fr_comparator_dac_pos w=0.84
XP5 D5 SIGNB RAILP BP5 VDD VSS fr_comparator_dac_pos w=0.84
XN0 D0 SIGNB RAILN BN0 VDD VSS fr_comparator_dac_neg
XN1 D1 SIGNB RAILN BN1 VDD VSS fr_comparator_dac_neg
XN2 D2 SIGNB RAILN BN2 VDD VSS fr_comparator_dac_neg
XN3 D3 SIGNB RAILN BN3 VDD VSS fr_comparator_dac_neg
XN4 D4 SIGNB RAILN BN4 VDD VSS fr_comparator_dac_neg w=0.84
XN5 D5 SIGNB RAILN BN5 VDD VSS fr_comparator_dac_neg w=0.84
XMSGN RAILN D6 BS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one unit load
XMSGP RAILN SIGNB BS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one unit load
XMSGH BS D6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the idle plate high, hvt for leakage

* Hysteresis
* While HYST is high, two units on GP fall with CLKD while LOW is high (threshold up), and
* two on GM while LOW is low (threshold down). LOW changes only after the decision, so a
* swap in the evaluation phase moves the gates when the latch has already decided.
XHP CLKD HYST LOW BHP VDD VSS fr_comparator_nand3
XHM CLKD HYST LOWB BHM VDD VSS fr_comparator_nand3

* DAC and hysteresis capacitors, plates first
XCP0 BP0 GP VSS fr_comparator_cap1
XCP1 BP1 GP VSS fr_comparator_cap2
XCP2 BP2 GP VSS fr_comparator_cap4
XCP3 BP3 GP VSS fr_comparator_cap8
XCP4 BP4 GP VSS fr_comparator_cap16
XCP5 BP5 GP VSS fr_comparator_cap32
XCHP BHP GP VSS fr_comparator_cap2
XCPD VDD GP VSS fr_comparator_cap1 ; dummy for the sign unit
XCN0 BN0 GM VSS fr_comparator_cap1
XCN1 BN1 GM VSS fr_comparator_cap2
XCN2 BN2 GM VSS fr_comparator_cap4
XCN3 BN3 GM VSS fr_comparator_cap8
XCN4 BN4 GM VSS fr_comparator_cap16
XCN5 BN5 GM VSS fr_comparator_cap32
XCHM BHM GM VSS fr_comparator_cap2
XCS0 BS GM VSS fr_comparator_cap1

* Plate wiring estimates
CBP0 BP0 VSS 0.5f
CBP1 BP1 VSS 0.5f
CBP2 BP2 VSS 0.6f
CBP3 BP3 VSS 0.8f
CBP4 BP4 VSS 1.2f
CBP5 BP5 VSS 2f
CBHP BHP VSS 0.5f
CBN0 BN0 VSS 0.5f
CBN1 BN1 VSS 0.5f
CBN2 BN2 VSS 0.6f
CBN3 BN3 VSS 0.8f
CBN4 BN4 VSS 1.2f
CBN5 BN5 VSS 2f
CBHM BHM VSS 0.5f
CBS BS VSS 0.5f

* Latch core
* The tail current is set by a long device with its gate on VDD under a minimum switch, so
* TAILG carries one small gate. A weak tail keeps the native pair's gain up at 1.0 V, where
* a strong tail let the latch's own mismatch move the trimmed threshold by up to 13 mV.
XMT TAIL TAILG FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum gate load on TAILG
XMTL FOOT VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak on purpose, static gate costs no charge
XM1 DP GP TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; native pair, longest binned L
XM2 DM GM TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; native pair, longest binned L
XM3 OUTP OUTM DP VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; lvt leaves the pair headroom at 1.0 V and ss, W 0.84 for matching there
XM4 OUTM OUTP DM VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; lvt leaves the pair headroom at 1.0 V and ss, W 0.84 for matching there
XM5 OUTP OUTM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; latch PMOS, W 0.84 for matching at ss and 1.0 V
XM6 OUTM OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; latch PMOS, W 0.84 for matching at ss and 1.0 V
XM7 OUTP CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge, minimum
XM8 OUTM CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge, minimum
XM9 DP CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge, minimum
XM10 DM CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge, minimum
CDP DP VSS 1f ; wire estimate
CDM DM VSS 1f ; wire estimate
COP OUTP VSS 1f ; wire estimate
COM OUTM VSS 1f ; wire estimate
CTL TAIL VSS 1f ; wire estimate

* Strobes and output latch
* Equal inverters isolate OUTP and OUTM from the SR latch, whose stored state would
* otherwise steer the next decision. BELOW sets LOW through LOWB, so it rises two NOR
* delays ahead of LOW. Both strobes fall with the precharge while CLK is low.
XOP OUTP ABOVE VDD VSS fr_comparator_out_inv wp=0.42
XOM OUTM BELOW VDD VSS fr_comparator_out_inv wp=0.42
XSR1 BELOW LOW LOWB VDD VSS fr_comparator_out_nor2 wp=0.84 ; stacked PMOS at twice the NMOS
XSR2 ABOVE LOWB LOW VDD VSS fr_comparator_out_nor2 wp=0.84 ; stacked PMOS at twice the NMOS
CLOW LOW VSS 3f ; wire estimate to the next cell
CBELOW BELOW VSS 3f ; wire estimate to the next cell
CABOVE ABOVE VSS 3f ; wire estimate to the next cell

.ends fr_comparator
