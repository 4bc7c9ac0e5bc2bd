* fr_comparator fixture

* Sources at the top level of the deck, so that a bench alters them by name. The
* comparator has its own supply, so that its power leaves out the kit cells around it.
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}
Btemperature temperature 0 v = temper

* clock through the kit clock buffer, 8 MHz
Vclk clkgen 0 pulse(0 {vdd} 20n 0.5n 0.5n 62n 125n)
Rclk clkgen clksrc 50
Xclkbuf clksrc 0 0 aux aux clk sky130_fd_sc_hd__clkbuf_2

* converter output on 1 nF, with a square wave that a bench can switch on
Vinp inpdc 0 dc 0.55
Vtoggle inpsrc inpdc pulse(0 0 45n 1n 1n 124n 250n)
Rinp inpsrc inp 50
Cinp inp 0 1n

* reference through its source impedance
* Vpreset can offset VREF during the first decision, so that LOW holds a known state at the
* second one.
Vref refdc 0 dc 0.55
Vpreset refsrc refdc pwl(0 0 50n 0 51n 0)
Rref refsrc inm 1k
Cref inm 0 2p

* offset code and HYST through kit buffers
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc 0
Vc3 c3 0 dc 0
Vc4 c4 0 dc 0
Vc5 c5 0 dc 0
Vc6 c6 0 dc 0
Vh h 0 dc 0
Xb0 c0 0 0 aux aux d0 sky130_fd_sc_hd__buf_2
Xb1 c1 0 0 aux aux d1 sky130_fd_sc_hd__buf_2
Xb2 c2 0 0 aux aux d2 sky130_fd_sc_hd__buf_2
Xb3 c3 0 0 aux aux d3 sky130_fd_sc_hd__buf_2
Xb4 c4 0 0 aux aux d4 sky130_fd_sc_hd__buf_2
Xb5 c5 0 0 aux aux d5 sky130_fd_sc_hd__buf_2
Xb6 c6 0 0 aux aux d6 sky130_fd_sc_hd__buf_2
Xbh h 0 0 aux aux hyst sky130_fd_sc_hd__buf_1

* comparator and its receivers, as the macro places them
Xdut inp inm clk d0 d1 d2 d3 d4 d5 d6 hyst low below above vdd 0 fr_comparator
Xlowload low 0 0 aux aux lowbuf sky130_fd_sc_hd__buf_1
Xbelowload below 0 0 aux aux belowbuf sky130_fd_sc_hd__buf_1
Xaboveload above 0 0 aux aux abovebuf sky130_fd_sc_hd__buf_1
Xcmppin lowbuf 0 0 aux aux cmp sky130_fd_sc_hd__buf_2
Ccmp cmp 0 5f
