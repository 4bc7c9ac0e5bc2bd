* stage open loop at full rate
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include cells/fr_power_stage.spice


* 1/4 steady state at code 63
Vg_qss_G1_0 s_qss_G1_0 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 3.75e-07)
Rg_qss_G1_0 s_qss_G1_0 g_qss_G1_0 100
Vg_qss_G1_1 s_qss_G1_1 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 3.75e-07)
Rg_qss_G1_1 s_qss_G1_1 g_qss_G1_1 100
Vg_qss_G1_2 s_qss_G1_2 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 3.75e-07)
Rg_qss_G1_2 s_qss_G1_2 g_qss_G1_2 100
Vg_qss_G1_3 s_qss_G1_3 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 3.75e-07)
Rg_qss_G1_3 s_qss_G1_3 g_qss_G1_3 100
Vg_qss_G1_4 s_qss_G1_4 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 3.75e-07)
Rg_qss_G1_4 s_qss_G1_4 g_qss_G1_4 100
Vg_qss_G1_5 s_qss_G1_5 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 3.75e-07)
Rg_qss_G1_5 s_qss_G1_5 g_qss_G1_5 100
Vg_qss_G2_0 g_qss_G2_0 0 {vdd}
Vg_qss_G2_1 g_qss_G2_1 0 {vdd}
Vg_qss_G2_2 g_qss_G2_2 0 {vdd}
Vg_qss_G2_3 g_qss_G2_3 0 {vdd}
Vg_qss_G2_4 g_qss_G2_4 0 {vdd}
Vg_qss_G2_5 g_qss_G2_5 0 {vdd}
Vg_qss_G3N g_qss_G3N 0 0
Vg_qss_G3P g_qss_G3P 0 {vdd}
Vg_qss_G4N s_qss_G4N 0 pulse(0 {vdd} 2.62e-07 0.5n 0.5n 1.225e-07 3.75e-07)
Rg_qss_G4N s_qss_G4N g_qss_G4N 100
Vg_qss_G4P g_qss_G4P 0 {vdd}
Vg_qss_G5N g_qss_G5N 0 0
Vg_qss_G5P g_qss_G5P 0 {vdd}
Vg_qss_G6N s_qss_G6N 0 pulse(0 {vdd} 1.2e-08 0.5n 0.5n 2.475e-07 3.75e-07)
Rg_qss_G6N s_qss_G6N g_qss_G6N 100
Vg_qss_G6P g_qss_G6P 0 {vdd}
Vg_qss_G7 s_qss_G7 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 3.75e-07)
Rg_qss_G7 s_qss_G7 g_qss_G7 100
Vg_qss_G8 s_qss_G8 0 pulse(0 {vdd} 2.62e-07 0.5n 0.5n 1.225e-07 3.75e-07)
Rg_qss_G8 s_qss_G8 g_qss_G8 100
Vg_qss_G9N s_qss_G9N 0 pulse(0 {vdd} 1.2e-08 0.5n 0.5n 1.225e-07 3.75e-07)
Rg_qss_G9N s_qss_G9N g_qss_G9N 100
Vg_qss_G9P g_qss_G9P 0 {vdd}
Vg_qss_G10 s_qss_G10 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 3.75e-07)
Rg_qss_G10 s_qss_G10 g_qss_G10 100
Vin_qss vin_qss 0 {vdd}
Xst_qss vin_qss o_qss 0 g_qss_G1_0 g_qss_G1_1 g_qss_G1_2 g_qss_G1_3 g_qss_G1_4 g_qss_G1_5 g_qss_G2_0 g_qss_G2_1 g_qss_G2_2 g_qss_G2_3 g_qss_G2_4 g_qss_G2_5 g_qss_G3N g_qss_G3P g_qss_G4N g_qss_G4P g_qss_G5N g_qss_G5P g_qss_G6N g_qss_G6P g_qss_G7 g_qss_G8 g_qss_G9N g_qss_G9P g_qss_G10 fr_power_stage
Vsense_qss o_qss l_qss 0
Cload_qss l_qss 0 1n
Iload_qss l_qss 0 5e-05

* 1/4 single cycle at code 63
Vg_qc63_G1_0 s_qc63_G1_0 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_qc63_G1_0 s_qc63_G1_0 g_qc63_G1_0 100
Vg_qc63_G1_1 s_qc63_G1_1 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_qc63_G1_1 s_qc63_G1_1 g_qc63_G1_1 100
Vg_qc63_G1_2 s_qc63_G1_2 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_qc63_G1_2 s_qc63_G1_2 g_qc63_G1_2 100
Vg_qc63_G1_3 s_qc63_G1_3 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_qc63_G1_3 s_qc63_G1_3 g_qc63_G1_3 100
Vg_qc63_G1_4 s_qc63_G1_4 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_qc63_G1_4 s_qc63_G1_4 g_qc63_G1_4 100
Vg_qc63_G1_5 s_qc63_G1_5 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_qc63_G1_5 s_qc63_G1_5 g_qc63_G1_5 100
Vg_qc63_G2_0 g_qc63_G2_0 0 {vdd}
Vg_qc63_G2_1 g_qc63_G2_1 0 {vdd}
Vg_qc63_G2_2 g_qc63_G2_2 0 {vdd}
Vg_qc63_G2_3 g_qc63_G2_3 0 {vdd}
Vg_qc63_G2_4 g_qc63_G2_4 0 {vdd}
Vg_qc63_G2_5 g_qc63_G2_5 0 {vdd}
Vg_qc63_G3N g_qc63_G3N 0 0
Vg_qc63_G3P g_qc63_G3P 0 {vdd}
Vg_qc63_G4N s_qc63_G4N 0 pulse(0 {vdd} 2.62e-07 0.5n 0.5n 1.225e-07 1)
Rg_qc63_G4N s_qc63_G4N g_qc63_G4N 100
Vg_qc63_G4P g_qc63_G4P 0 {vdd}
Vg_qc63_G5N g_qc63_G5N 0 0
Vg_qc63_G5P g_qc63_G5P 0 {vdd}
Vg_qc63_G6N s_qc63_G6N 0 pulse(0 {vdd} 1.2e-08 0.5n 0.5n 2.475e-07 1)
Rg_qc63_G6N s_qc63_G6N g_qc63_G6N 100
Vg_qc63_G6P g_qc63_G6P 0 {vdd}
Vg_qc63_G7 s_qc63_G7 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 1)
Rg_qc63_G7 s_qc63_G7 g_qc63_G7 100
Vg_qc63_G8 s_qc63_G8 0 pulse(0 {vdd} 2.62e-07 0.5n 0.5n 1.225e-07 1)
Rg_qc63_G8 s_qc63_G8 g_qc63_G8 100
Vg_qc63_G9N s_qc63_G9N 0 pulse(0 {vdd} 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_qc63_G9N s_qc63_G9N g_qc63_G9N 100
Vg_qc63_G9P g_qc63_G9P 0 {vdd}
Vg_qc63_G10 s_qc63_G10 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 1)
Rg_qc63_G10 s_qc63_G10 g_qc63_G10 100
Vin_qc63 vin_qc63 0 {vdd}
Xst_qc63 vin_qc63 o_qc63 0 g_qc63_G1_0 g_qc63_G1_1 g_qc63_G1_2 g_qc63_G1_3 g_qc63_G1_4 g_qc63_G1_5 g_qc63_G2_0 g_qc63_G2_1 g_qc63_G2_2 g_qc63_G2_3 g_qc63_G2_4 g_qc63_G2_5 g_qc63_G3N g_qc63_G3P g_qc63_G4N g_qc63_G4P g_qc63_G5N g_qc63_G5P g_qc63_G6N g_qc63_G6P g_qc63_G7 g_qc63_G8 g_qc63_G9N g_qc63_G9P g_qc63_G10 fr_power_stage
Vsense_qc63 o_qc63 l_qc63 0
Cload_qc63 l_qc63 0 1n
Iload_qc63 l_qc63 0 5e-05

* 1/4 single cycle at code 1
Vg_qc1_G1_0 s_qc1_G1_0 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_qc1_G1_0 s_qc1_G1_0 g_qc1_G1_0 100
Vg_qc1_G1_1 g_qc1_G1_1 0 {vdd}
Vg_qc1_G1_2 g_qc1_G1_2 0 {vdd}
Vg_qc1_G1_3 g_qc1_G1_3 0 {vdd}
Vg_qc1_G1_4 g_qc1_G1_4 0 {vdd}
Vg_qc1_G1_5 g_qc1_G1_5 0 {vdd}
Vg_qc1_G2_0 g_qc1_G2_0 0 {vdd}
Vg_qc1_G2_1 g_qc1_G2_1 0 {vdd}
Vg_qc1_G2_2 g_qc1_G2_2 0 {vdd}
Vg_qc1_G2_3 g_qc1_G2_3 0 {vdd}
Vg_qc1_G2_4 g_qc1_G2_4 0 {vdd}
Vg_qc1_G2_5 g_qc1_G2_5 0 {vdd}
Vg_qc1_G3N g_qc1_G3N 0 0
Vg_qc1_G3P g_qc1_G3P 0 {vdd}
Vg_qc1_G4N s_qc1_G4N 0 pulse(0 {vdd} 2.62e-07 0.5n 0.5n 1.225e-07 1)
Rg_qc1_G4N s_qc1_G4N g_qc1_G4N 100
Vg_qc1_G4P g_qc1_G4P 0 {vdd}
Vg_qc1_G5N g_qc1_G5N 0 0
Vg_qc1_G5P g_qc1_G5P 0 {vdd}
Vg_qc1_G6N s_qc1_G6N 0 pulse(0 {vdd} 1.2e-08 0.5n 0.5n 2.475e-07 1)
Rg_qc1_G6N s_qc1_G6N g_qc1_G6N 100
Vg_qc1_G6P g_qc1_G6P 0 {vdd}
Vg_qc1_G7 s_qc1_G7 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 1)
Rg_qc1_G7 s_qc1_G7 g_qc1_G7 100
Vg_qc1_G8 s_qc1_G8 0 pulse(0 {vdd} 2.62e-07 0.5n 0.5n 1.225e-07 1)
Rg_qc1_G8 s_qc1_G8 g_qc1_G8 100
Vg_qc1_G9N s_qc1_G9N 0 pulse(0 {vdd} 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_qc1_G9N s_qc1_G9N g_qc1_G9N 100
Vg_qc1_G9P g_qc1_G9P 0 {vdd}
Vg_qc1_G10 s_qc1_G10 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 1)
Rg_qc1_G10 s_qc1_G10 g_qc1_G10 100
Vin_qc1 vin_qc1 0 {vdd}
Xst_qc1 vin_qc1 o_qc1 0 g_qc1_G1_0 g_qc1_G1_1 g_qc1_G1_2 g_qc1_G1_3 g_qc1_G1_4 g_qc1_G1_5 g_qc1_G2_0 g_qc1_G2_1 g_qc1_G2_2 g_qc1_G2_3 g_qc1_G2_4 g_qc1_G2_5 g_qc1_G3N g_qc1_G3P g_qc1_G4N g_qc1_G4P g_qc1_G5N g_qc1_G5P g_qc1_G6N g_qc1_G6P g_qc1_G7 g_qc1_G8 g_qc1_G9N g_qc1_G9P g_qc1_G10 fr_power_stage
Vsense_qc1 o_qc1 l_qc1 0
Cload_qc1 l_qc1 0 1n
Iload_qc1 l_qc1 0 5e-05

* 1/2 steady state at code 63
Vg_hss_G1_0 s_hss_G1_0 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G1_0 s_hss_G1_0 g_hss_G1_0 100
Vg_hss_G1_1 s_hss_G1_1 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G1_1 s_hss_G1_1 g_hss_G1_1 100
Vg_hss_G1_2 s_hss_G1_2 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G1_2 s_hss_G1_2 g_hss_G1_2 100
Vg_hss_G1_3 s_hss_G1_3 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G1_3 s_hss_G1_3 g_hss_G1_3 100
Vg_hss_G1_4 s_hss_G1_4 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G1_4 s_hss_G1_4 g_hss_G1_4 100
Vg_hss_G1_5 s_hss_G1_5 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G1_5 s_hss_G1_5 g_hss_G1_5 100
Vg_hss_G2_0 s_hss_G2_0 0 pulse({vdd} 0 2.62e-07 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G2_0 s_hss_G2_0 g_hss_G2_0 100
Vg_hss_G2_1 s_hss_G2_1 0 pulse({vdd} 0 2.62e-07 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G2_1 s_hss_G2_1 g_hss_G2_1 100
Vg_hss_G2_2 s_hss_G2_2 0 pulse({vdd} 0 2.62e-07 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G2_2 s_hss_G2_2 g_hss_G2_2 100
Vg_hss_G2_3 s_hss_G2_3 0 pulse({vdd} 0 2.62e-07 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G2_3 s_hss_G2_3 g_hss_G2_3 100
Vg_hss_G2_4 s_hss_G2_4 0 pulse({vdd} 0 2.62e-07 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G2_4 s_hss_G2_4 g_hss_G2_4 100
Vg_hss_G2_5 s_hss_G2_5 0 pulse({vdd} 0 2.62e-07 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G2_5 s_hss_G2_5 g_hss_G2_5 100
Vg_hss_G3N s_hss_G3N 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G3N s_hss_G3N g_hss_G3N 100
Vg_hss_G3P g_hss_G3P 0 {vdd}
Vg_hss_G4N s_hss_G4N 0 pulse(0 {vdd} 3.87e-07 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G4N s_hss_G4N g_hss_G4N 100
Vg_hss_G4P g_hss_G4P 0 {vdd}
Vg_hss_G5N s_hss_G5N 0 pulse(0 {vdd} 1.2e-08 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G5N s_hss_G5N g_hss_G5N 100
Vg_hss_G5P g_hss_G5P 0 {vdd}
Vg_hss_G6N s_hss_G6N 0 pulse(0 {vdd} 2.62e-07 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G6N s_hss_G6N g_hss_G6N 100
Vg_hss_G6P g_hss_G6P 0 {vdd}
Vg_hss_G7 s_hss_G7 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G7 s_hss_G7 g_hss_G7 100
Vg_hss_G8 s_hss_G8 0 pulse(0 {vdd} 3.87e-07 0.5n 0.5n 1.225e-07 5e-07)
Rg_hss_G8 s_hss_G8 g_hss_G8 100
Vg_hss_G9N g_hss_G9N 0 0
Vg_hss_G9P g_hss_G9P 0 {vdd}
Vg_hss_G10 g_hss_G10 0 0
Vin_hss vin_hss 0 {vdd}
Xst_hss vin_hss o_hss 0 g_hss_G1_0 g_hss_G1_1 g_hss_G1_2 g_hss_G1_3 g_hss_G1_4 g_hss_G1_5 g_hss_G2_0 g_hss_G2_1 g_hss_G2_2 g_hss_G2_3 g_hss_G2_4 g_hss_G2_5 g_hss_G3N g_hss_G3P g_hss_G4N g_hss_G4P g_hss_G5N g_hss_G5P g_hss_G6N g_hss_G6P g_hss_G7 g_hss_G8 g_hss_G9N g_hss_G9P g_hss_G10 fr_power_stage
Vsense_hss o_hss l_hss 0
Cload_hss l_hss 0 1n
Iload_hss l_hss 0 0.0001

* 1/2 single cycle at code 63
Vg_hc63_G1_0 s_hc63_G1_0 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G1_0 s_hc63_G1_0 g_hc63_G1_0 100
Vg_hc63_G1_1 s_hc63_G1_1 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G1_1 s_hc63_G1_1 g_hc63_G1_1 100
Vg_hc63_G1_2 s_hc63_G1_2 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G1_2 s_hc63_G1_2 g_hc63_G1_2 100
Vg_hc63_G1_3 s_hc63_G1_3 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G1_3 s_hc63_G1_3 g_hc63_G1_3 100
Vg_hc63_G1_4 s_hc63_G1_4 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G1_4 s_hc63_G1_4 g_hc63_G1_4 100
Vg_hc63_G1_5 s_hc63_G1_5 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G1_5 s_hc63_G1_5 g_hc63_G1_5 100
Vg_hc63_G2_0 s_hc63_G2_0 0 pulse({vdd} 0 2.62e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G2_0 s_hc63_G2_0 g_hc63_G2_0 100
Vg_hc63_G2_1 s_hc63_G2_1 0 pulse({vdd} 0 2.62e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G2_1 s_hc63_G2_1 g_hc63_G2_1 100
Vg_hc63_G2_2 s_hc63_G2_2 0 pulse({vdd} 0 2.62e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G2_2 s_hc63_G2_2 g_hc63_G2_2 100
Vg_hc63_G2_3 s_hc63_G2_3 0 pulse({vdd} 0 2.62e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G2_3 s_hc63_G2_3 g_hc63_G2_3 100
Vg_hc63_G2_4 s_hc63_G2_4 0 pulse({vdd} 0 2.62e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G2_4 s_hc63_G2_4 g_hc63_G2_4 100
Vg_hc63_G2_5 s_hc63_G2_5 0 pulse({vdd} 0 2.62e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G2_5 s_hc63_G2_5 g_hc63_G2_5 100
Vg_hc63_G3N s_hc63_G3N 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G3N s_hc63_G3N g_hc63_G3N 100
Vg_hc63_G3P g_hc63_G3P 0 {vdd}
Vg_hc63_G4N s_hc63_G4N 0 pulse(0 {vdd} 3.87e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G4N s_hc63_G4N g_hc63_G4N 100
Vg_hc63_G4P g_hc63_G4P 0 {vdd}
Vg_hc63_G5N s_hc63_G5N 0 pulse(0 {vdd} 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G5N s_hc63_G5N g_hc63_G5N 100
Vg_hc63_G5P g_hc63_G5P 0 {vdd}
Vg_hc63_G6N s_hc63_G6N 0 pulse(0 {vdd} 2.62e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G6N s_hc63_G6N g_hc63_G6N 100
Vg_hc63_G6P g_hc63_G6P 0 {vdd}
Vg_hc63_G7 s_hc63_G7 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G7 s_hc63_G7 g_hc63_G7 100
Vg_hc63_G8 s_hc63_G8 0 pulse(0 {vdd} 3.87e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc63_G8 s_hc63_G8 g_hc63_G8 100
Vg_hc63_G9N g_hc63_G9N 0 0
Vg_hc63_G9P g_hc63_G9P 0 {vdd}
Vg_hc63_G10 g_hc63_G10 0 0
Vin_hc63 vin_hc63 0 {vdd}
Xst_hc63 vin_hc63 o_hc63 0 g_hc63_G1_0 g_hc63_G1_1 g_hc63_G1_2 g_hc63_G1_3 g_hc63_G1_4 g_hc63_G1_5 g_hc63_G2_0 g_hc63_G2_1 g_hc63_G2_2 g_hc63_G2_3 g_hc63_G2_4 g_hc63_G2_5 g_hc63_G3N g_hc63_G3P g_hc63_G4N g_hc63_G4P g_hc63_G5N g_hc63_G5P g_hc63_G6N g_hc63_G6P g_hc63_G7 g_hc63_G8 g_hc63_G9N g_hc63_G9P g_hc63_G10 fr_power_stage
Vsense_hc63 o_hc63 l_hc63 0
Cload_hc63 l_hc63 0 1n
Iload_hc63 l_hc63 0 0.0001

* 1/2 single cycle at code 1
Vg_hc1_G1_0 s_hc1_G1_0 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_hc1_G1_0 s_hc1_G1_0 g_hc1_G1_0 100
Vg_hc1_G1_1 g_hc1_G1_1 0 {vdd}
Vg_hc1_G1_2 g_hc1_G1_2 0 {vdd}
Vg_hc1_G1_3 g_hc1_G1_3 0 {vdd}
Vg_hc1_G1_4 g_hc1_G1_4 0 {vdd}
Vg_hc1_G1_5 g_hc1_G1_5 0 {vdd}
Vg_hc1_G2_0 s_hc1_G2_0 0 pulse({vdd} 0 2.62e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc1_G2_0 s_hc1_G2_0 g_hc1_G2_0 100
Vg_hc1_G2_1 g_hc1_G2_1 0 {vdd}
Vg_hc1_G2_2 g_hc1_G2_2 0 {vdd}
Vg_hc1_G2_3 g_hc1_G2_3 0 {vdd}
Vg_hc1_G2_4 g_hc1_G2_4 0 {vdd}
Vg_hc1_G2_5 g_hc1_G2_5 0 {vdd}
Vg_hc1_G3N s_hc1_G3N 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc1_G3N s_hc1_G3N g_hc1_G3N 100
Vg_hc1_G3P g_hc1_G3P 0 {vdd}
Vg_hc1_G4N s_hc1_G4N 0 pulse(0 {vdd} 3.87e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc1_G4N s_hc1_G4N g_hc1_G4N 100
Vg_hc1_G4P g_hc1_G4P 0 {vdd}
Vg_hc1_G5N s_hc1_G5N 0 pulse(0 {vdd} 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_hc1_G5N s_hc1_G5N g_hc1_G5N 100
Vg_hc1_G5P g_hc1_G5P 0 {vdd}
Vg_hc1_G6N s_hc1_G6N 0 pulse(0 {vdd} 2.62e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc1_G6N s_hc1_G6N g_hc1_G6N 100
Vg_hc1_G6P g_hc1_G6P 0 {vdd}
Vg_hc1_G7 s_hc1_G7 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc1_G7 s_hc1_G7 g_hc1_G7 100
Vg_hc1_G8 s_hc1_G8 0 pulse(0 {vdd} 3.87e-07 0.5n 0.5n 1.225e-07 1)
Rg_hc1_G8 s_hc1_G8 g_hc1_G8 100
Vg_hc1_G9N g_hc1_G9N 0 0
Vg_hc1_G9P g_hc1_G9P 0 {vdd}
Vg_hc1_G10 g_hc1_G10 0 0
Vin_hc1 vin_hc1 0 {vdd}
Xst_hc1 vin_hc1 o_hc1 0 g_hc1_G1_0 g_hc1_G1_1 g_hc1_G1_2 g_hc1_G1_3 g_hc1_G1_4 g_hc1_G1_5 g_hc1_G2_0 g_hc1_G2_1 g_hc1_G2_2 g_hc1_G2_3 g_hc1_G2_4 g_hc1_G2_5 g_hc1_G3N g_hc1_G3P g_hc1_G4N g_hc1_G4P g_hc1_G5N g_hc1_G5P g_hc1_G6N g_hc1_G6P g_hc1_G7 g_hc1_G8 g_hc1_G9N g_hc1_G9P g_hc1_G10 fr_power_stage
Vsense_hc1 o_hc1 l_hc1 0
Cload_hc1 l_hc1 0 1n
Iload_hc1 l_hc1 0 0.0001

* 2/3 steady state at code 63
Vg_tss_G1_0 s_tss_G1_0 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G1_0 s_tss_G1_0 g_tss_G1_0 100
Vg_tss_G1_1 s_tss_G1_1 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G1_1 s_tss_G1_1 g_tss_G1_1 100
Vg_tss_G1_2 s_tss_G1_2 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G1_2 s_tss_G1_2 g_tss_G1_2 100
Vg_tss_G1_3 s_tss_G1_3 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G1_3 s_tss_G1_3 g_tss_G1_3 100
Vg_tss_G1_4 s_tss_G1_4 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G1_4 s_tss_G1_4 g_tss_G1_4 100
Vg_tss_G1_5 s_tss_G1_5 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G1_5 s_tss_G1_5 g_tss_G1_5 100
Vg_tss_G2_0 s_tss_G2_0 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G2_0 s_tss_G2_0 g_tss_G2_0 100
Vg_tss_G2_1 s_tss_G2_1 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G2_1 s_tss_G2_1 g_tss_G2_1 100
Vg_tss_G2_2 s_tss_G2_2 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G2_2 s_tss_G2_2 g_tss_G2_2 100
Vg_tss_G2_3 s_tss_G2_3 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G2_3 s_tss_G2_3 g_tss_G2_3 100
Vg_tss_G2_4 s_tss_G2_4 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G2_4 s_tss_G2_4 g_tss_G2_4 100
Vg_tss_G2_5 s_tss_G2_5 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G2_5 s_tss_G2_5 g_tss_G2_5 100
Vg_tss_G3N g_tss_G3N 0 0
Vg_tss_G3P s_tss_G3P 0 pulse({vdd} 0 1.37e-07 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G3P s_tss_G3P g_tss_G3P 100
Vg_tss_G4N g_tss_G4N 0 0
Vg_tss_G4P g_tss_G4P 0 {vdd}
Vg_tss_G5N g_tss_G5N 0 0
Vg_tss_G5P s_tss_G5P 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G5P s_tss_G5P g_tss_G5P 100
Vg_tss_G6N g_tss_G6N 0 0
Vg_tss_G6P s_tss_G6P 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G6P s_tss_G6P g_tss_G6P 100
Vg_tss_G7 g_tss_G7 0 0
Vg_tss_G8 s_tss_G8 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G8 s_tss_G8 g_tss_G8 100
Vg_tss_G9N s_tss_G9N 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 2.5e-07)
Rg_tss_G9N s_tss_G9N g_tss_G9N 100
Vg_tss_G9P g_tss_G9P 0 {vdd}
Vg_tss_G10 g_tss_G10 0 0
Vin_tss vin_tss 0 {vdd}
Xst_tss vin_tss o_tss 0 g_tss_G1_0 g_tss_G1_1 g_tss_G1_2 g_tss_G1_3 g_tss_G1_4 g_tss_G1_5 g_tss_G2_0 g_tss_G2_1 g_tss_G2_2 g_tss_G2_3 g_tss_G2_4 g_tss_G2_5 g_tss_G3N g_tss_G3P g_tss_G4N g_tss_G4P g_tss_G5N g_tss_G5P g_tss_G6N g_tss_G6P g_tss_G7 g_tss_G8 g_tss_G9N g_tss_G9P g_tss_G10 fr_power_stage
Vsense_tss o_tss l_tss 0
Cload_tss l_tss 0 1n
Iload_tss l_tss 0 0.0001

* 2/3 single cycle at code 63
Vg_tc63_G1_0 s_tc63_G1_0 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G1_0 s_tc63_G1_0 g_tc63_G1_0 100
Vg_tc63_G1_1 s_tc63_G1_1 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G1_1 s_tc63_G1_1 g_tc63_G1_1 100
Vg_tc63_G1_2 s_tc63_G1_2 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G1_2 s_tc63_G1_2 g_tc63_G1_2 100
Vg_tc63_G1_3 s_tc63_G1_3 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G1_3 s_tc63_G1_3 g_tc63_G1_3 100
Vg_tc63_G1_4 s_tc63_G1_4 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G1_4 s_tc63_G1_4 g_tc63_G1_4 100
Vg_tc63_G1_5 s_tc63_G1_5 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G1_5 s_tc63_G1_5 g_tc63_G1_5 100
Vg_tc63_G2_0 s_tc63_G2_0 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G2_0 s_tc63_G2_0 g_tc63_G2_0 100
Vg_tc63_G2_1 s_tc63_G2_1 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G2_1 s_tc63_G2_1 g_tc63_G2_1 100
Vg_tc63_G2_2 s_tc63_G2_2 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G2_2 s_tc63_G2_2 g_tc63_G2_2 100
Vg_tc63_G2_3 s_tc63_G2_3 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G2_3 s_tc63_G2_3 g_tc63_G2_3 100
Vg_tc63_G2_4 s_tc63_G2_4 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G2_4 s_tc63_G2_4 g_tc63_G2_4 100
Vg_tc63_G2_5 s_tc63_G2_5 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G2_5 s_tc63_G2_5 g_tc63_G2_5 100
Vg_tc63_G3N g_tc63_G3N 0 0
Vg_tc63_G3P s_tc63_G3P 0 pulse({vdd} 0 1.37e-07 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G3P s_tc63_G3P g_tc63_G3P 100
Vg_tc63_G4N g_tc63_G4N 0 0
Vg_tc63_G4P g_tc63_G4P 0 {vdd}
Vg_tc63_G5N g_tc63_G5N 0 0
Vg_tc63_G5P s_tc63_G5P 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G5P s_tc63_G5P g_tc63_G5P 100
Vg_tc63_G6N g_tc63_G6N 0 0
Vg_tc63_G6P s_tc63_G6P 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G6P s_tc63_G6P g_tc63_G6P 100
Vg_tc63_G7 g_tc63_G7 0 0
Vg_tc63_G8 s_tc63_G8 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G8 s_tc63_G8 g_tc63_G8 100
Vg_tc63_G9N s_tc63_G9N 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 1)
Rg_tc63_G9N s_tc63_G9N g_tc63_G9N 100
Vg_tc63_G9P g_tc63_G9P 0 {vdd}
Vg_tc63_G10 g_tc63_G10 0 0
Vin_tc63 vin_tc63 0 {vdd}
Xst_tc63 vin_tc63 o_tc63 0 g_tc63_G1_0 g_tc63_G1_1 g_tc63_G1_2 g_tc63_G1_3 g_tc63_G1_4 g_tc63_G1_5 g_tc63_G2_0 g_tc63_G2_1 g_tc63_G2_2 g_tc63_G2_3 g_tc63_G2_4 g_tc63_G2_5 g_tc63_G3N g_tc63_G3P g_tc63_G4N g_tc63_G4P g_tc63_G5N g_tc63_G5P g_tc63_G6N g_tc63_G6P g_tc63_G7 g_tc63_G8 g_tc63_G9N g_tc63_G9P g_tc63_G10 fr_power_stage
Vsense_tc63 o_tc63 l_tc63 0
Cload_tc63 l_tc63 0 1n
Iload_tc63 l_tc63 0 0.0001

* 2/3 single cycle at code 1
Vg_tc1_G1_0 s_tc1_G1_0 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc1_G1_0 s_tc1_G1_0 g_tc1_G1_0 100
Vg_tc1_G1_1 g_tc1_G1_1 0 {vdd}
Vg_tc1_G1_2 g_tc1_G1_2 0 {vdd}
Vg_tc1_G1_3 g_tc1_G1_3 0 {vdd}
Vg_tc1_G1_4 g_tc1_G1_4 0 {vdd}
Vg_tc1_G1_5 g_tc1_G1_5 0 {vdd}
Vg_tc1_G2_0 s_tc1_G2_0 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc1_G2_0 s_tc1_G2_0 g_tc1_G2_0 100
Vg_tc1_G2_1 g_tc1_G2_1 0 {vdd}
Vg_tc1_G2_2 g_tc1_G2_2 0 {vdd}
Vg_tc1_G2_3 g_tc1_G2_3 0 {vdd}
Vg_tc1_G2_4 g_tc1_G2_4 0 {vdd}
Vg_tc1_G2_5 g_tc1_G2_5 0 {vdd}
Vg_tc1_G3N g_tc1_G3N 0 0
Vg_tc1_G3P s_tc1_G3P 0 pulse({vdd} 0 1.37e-07 0.5n 0.5n 1.225e-07 1)
Rg_tc1_G3P s_tc1_G3P g_tc1_G3P 100
Vg_tc1_G4N g_tc1_G4N 0 0
Vg_tc1_G4P g_tc1_G4P 0 {vdd}
Vg_tc1_G5N g_tc1_G5N 0 0
Vg_tc1_G5P s_tc1_G5P 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc1_G5P s_tc1_G5P g_tc1_G5P 100
Vg_tc1_G6N g_tc1_G6N 0 0
Vg_tc1_G6P s_tc1_G6P 0 pulse({vdd} 0 1.2e-08 0.5n 0.5n 1.225e-07 1)
Rg_tc1_G6P s_tc1_G6P g_tc1_G6P 100
Vg_tc1_G7 g_tc1_G7 0 0
Vg_tc1_G8 s_tc1_G8 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 1)
Rg_tc1_G8 s_tc1_G8 g_tc1_G8 100
Vg_tc1_G9N s_tc1_G9N 0 pulse(0 {vdd} 1.37e-07 0.5n 0.5n 1.225e-07 1)
Rg_tc1_G9N s_tc1_G9N g_tc1_G9N 100
Vg_tc1_G9P g_tc1_G9P 0 {vdd}
Vg_tc1_G10 g_tc1_G10 0 0
Vin_tc1 vin_tc1 0 {vdd}
Xst_tc1 vin_tc1 o_tc1 0 g_tc1_G1_0 g_tc1_G1_1 g_tc1_G1_2 g_tc1_G1_3 g_tc1_G1_4 g_tc1_G1_5 g_tc1_G2_0 g_tc1_G2_1 g_tc1_G2_2 g_tc1_G2_3 g_tc1_G2_4 g_tc1_G2_5 g_tc1_G3N g_tc1_G3P g_tc1_G4N g_tc1_G4P g_tc1_G5N g_tc1_G5P g_tc1_G6N g_tc1_G6P g_tc1_G7 g_tc1_G8 g_tc1_G9N g_tc1_G9P g_tc1_G10 fr_power_stage
Vsense_tc1 o_tc1 l_tc1 0
Cload_tc1 l_tc1 0 1n
Iload_tc1 l_tc1 0 0.0001

* Start from the balanced capacitor voltages
* A settled last phase leaves 1/4 at 2 VOUT and VOUT, 1/2 at VOUT and 2/3 at VOUT/2.
.ic v(l_qss)={0.25*vdd-0.03} v(o_qss)={0.25*vdd-0.03} v(xst_qss.a1)={2*(0.25*vdd-0.03)} v(xst_qss.b1)=0 v(xst_qss.a2)={(0.25*vdd-0.03)} v(xst_qss.b2)=0
.ic v(l_qc63)={0.35} v(o_qc63)={0.35} v(xst_qc63.a1)={2*(0.35)} v(xst_qc63.b1)=0 v(xst_qc63.a2)={(0.35)} v(xst_qc63.b2)=0
.ic v(l_qc1)={0.35} v(o_qc1)={0.35} v(xst_qc1.a1)={2*(0.35)} v(xst_qc1.b1)=0 v(xst_qc1.a2)={(0.35)} v(xst_qc1.b2)=0
.ic v(l_hss)={0.5*vdd-0.06} v(o_hss)={0.5*vdd-0.06} v(xst_hss.a1)={vdd/2} v(xst_hss.b1)=0 v(xst_hss.a2)={vdd/2} v(xst_hss.b2)=0
.ic v(l_hc63)={0.55} v(o_hc63)={0.55} v(xst_hc63.a1)={0.55} v(xst_hc63.b1)=0 v(xst_hc63.a2)={0.55} v(xst_hc63.b2)=0
.ic v(l_hc1)={0.55} v(o_hc1)={0.55} v(xst_hc1.a1)={0.55} v(xst_hc1.b1)=0 v(xst_hc1.a2)={0.55} v(xst_hc1.b2)=0
.ic v(l_tss)={0.666667*vdd-0.06} v(o_tss)={0.666667*vdd-0.06} v(xst_tss.a1)={vdd/3} v(xst_tss.b1)=0 v(xst_tss.a2)={vdd/3} v(xst_tss.b2)=0
.ic v(l_tc63)={1.0} v(o_tc63)={1.0} v(xst_tc63.a1)={0.5} v(xst_tc63.b1)=0 v(xst_tc63.a2)={0.5} v(xst_tc63.b2)=0
.ic v(l_tc1)={1.0} v(o_tc1)={1.0} v(xst_tc1.a1)={0.5} v(xst_tc1.b1)=0 v(xst_tc1.a2)={0.5} v(xst_tc1.b2)=0

.control
set width=200
echo "open_loop: transient to 6 us"
tran 0.25n 6u
let supply = v(vin_qss)[0]
let bottom = 11*128.6e-15
let failed = 0
* 1/4 steady state
let vo_qss = -999
meas tran vo_qss avg v(o_qss) from=4.135e-06 to=5.635e-06
if vo_qss = -999
  echo "open_loop: MEASURE FAILED vo_qss"
  let failed = 1
end
let ein_qss = -999
meas tran ein_qss integ i(Vin_qss) from=4.135e-06 to=5.635e-06
if ein_qss = -999
  echo "open_loop: MEASURE FAILED ein_qss"
  let failed = 1
end
let pout_qss = v(o_qss)*i(Vsense_qss)
let eout_qss = -999
meas tran eout_qss integ pout_qss from=4.135e-06 to=5.635e-06
if eout_qss = -999
  echo "open_loop: MEASURE FAILED eout_qss"
  let failed = 1
end
let pgate_qss = 0
let pgate_qss = pgate_qss + (abs(i(Vg_qss_G1_0)) - i(Vg_qss_G1_0))/2
let pgate_qss = pgate_qss + (abs(i(Vg_qss_G1_1)) - i(Vg_qss_G1_1))/2
let pgate_qss = pgate_qss + (abs(i(Vg_qss_G1_2)) - i(Vg_qss_G1_2))/2
let pgate_qss = pgate_qss + (abs(i(Vg_qss_G1_3)) - i(Vg_qss_G1_3))/2
let pgate_qss = pgate_qss + (abs(i(Vg_qss_G1_4)) - i(Vg_qss_G1_4))/2
let pgate_qss = pgate_qss + (abs(i(Vg_qss_G1_5)) - i(Vg_qss_G1_5))/2
let pgate_qss = pgate_qss + (abs(i(Vg_qss_G4N)) - i(Vg_qss_G4N))/2
let pgate_qss = pgate_qss + (abs(i(Vg_qss_G6N)) - i(Vg_qss_G6N))/2
let pgate_qss = pgate_qss + (abs(i(Vg_qss_G7)) - i(Vg_qss_G7))/2
let pgate_qss = pgate_qss + (abs(i(Vg_qss_G8)) - i(Vg_qss_G8))/2
let pgate_qss = pgate_qss + (abs(i(Vg_qss_G9N)) - i(Vg_qss_G9N))/2
let pgate_qss = pgate_qss + (abs(i(Vg_qss_G10)) - i(Vg_qss_G10))/2
let egate_qss = -999
meas tran egate_qss integ pgate_qss from=4.135e-06 to=5.635e-06
if egate_qss = -999
  echo "open_loop: MEASURE FAILED egate_qss"
  let failed = 1
end
let b1hi_qss = -999
meas tran b1hi_qss max v(xst_qss.b1) from=4.135e-06 to=5.635e-06
if b1hi_qss = -999
  echo "open_loop: MEASURE FAILED b1hi_qss"
  let failed = 1
end
let b1lo_qss = -999
meas tran b1lo_qss min v(xst_qss.b1) from=4.135e-06 to=5.635e-06
if b1lo_qss = -999
  echo "open_loop: MEASURE FAILED b1lo_qss"
  let failed = 1
end
let b2hi_qss = -999
meas tran b2hi_qss max v(xst_qss.b2) from=4.135e-06 to=5.635e-06
if b2hi_qss = -999
  echo "open_loop: MEASURE FAILED b2hi_qss"
  let failed = 1
end
let b2lo_qss = -999
meas tran b2lo_qss min v(xst_qss.b2) from=4.135e-06 to=5.635e-06
if b2lo_qss = -999
  echo "open_loop: MEASURE FAILED b2lo_qss"
  let failed = 1
end
let rout = floor((0.25*supply - vo_qss)/5e-05 + 0.5)
let vmv = floor(vo_qss*1e4+0.5)/10
let ein = -ein_qss*supply/4*1e12
let eout = eout_qss/4*1e12
let egate = supply*egate_qss/4*1e12
let swing = (b1hi_qss - b1lo_qss + b2hi_qss - b2lo_qss)/1
let swingsq = ((b1hi_qss - b1lo_qss)^2 + (b2hi_qss - b2lo_qss)^2)/1
let ebp_vin = bottom*swing*supply*1e12
let ebp_sq = bottom*swingsq*1e12
let eff = floor(1000*eout/ein+0.5)/10
echo "open_loop: 1/4 steady code 63: vout $&vmv mV, rout $&rout ohm, per cycle: in $&ein pJ, out $&eout pJ, gates $&egate pJ, bottom plates $&ebp_sq to $&ebp_vin pJ, efficiency $&eff %"
let rssl = floor(0.25/(160e-12*2.66667e+06) + 0.5)
echo "open_loop: 1/4 slow-switching estimate 0.25/(C f) $&rssl ohm"
* 1/4 single cycle qc63
let q0_qc63 = -999
meas tran q0_qc63 integ i(Vsense_qc63) from=1e-08 to=1.35e-07
if q0_qc63 = -999
  echo "open_loop: MEASURE FAILED q0_qc63"
  let failed = 1
end
let pc0 = floor(q0_qc63*1e14+0.5)/100
let q1_qc63 = -999
meas tran q1_qc63 integ i(Vsense_qc63) from=1.35e-07 to=2.6e-07
if q1_qc63 = -999
  echo "open_loop: MEASURE FAILED q1_qc63"
  let failed = 1
end
let pc1 = floor(q1_qc63*1e14+0.5)/100
let q2_qc63 = -999
meas tran q2_qc63 integ i(Vsense_qc63) from=2.6e-07 to=3.85e-07
if q2_qc63 = -999
  echo "open_loop: MEASURE FAILED q2_qc63"
  let failed = 1
end
let pc2 = floor(q2_qc63*1e14+0.5)/100
echo "open_loop: 1/4 single cycle c63: charge per phase $&pc0 $&pc1 $&pc2 pC"
* 1/4 single cycle qc1
let q0_qc1 = -999
meas tran q0_qc1 integ i(Vsense_qc1) from=1e-08 to=1.35e-07
if q0_qc1 = -999
  echo "open_loop: MEASURE FAILED q0_qc1"
  let failed = 1
end
let pc0 = floor(q0_qc1*1e14+0.5)/100
let q1_qc1 = -999
meas tran q1_qc1 integ i(Vsense_qc1) from=1.35e-07 to=2.6e-07
if q1_qc1 = -999
  echo "open_loop: MEASURE FAILED q1_qc1"
  let failed = 1
end
let pc1 = floor(q1_qc1*1e14+0.5)/100
let q2_qc1 = -999
meas tran q2_qc1 integ i(Vsense_qc1) from=2.6e-07 to=3.85e-07
if q2_qc1 = -999
  echo "open_loop: MEASURE FAILED q2_qc1"
  let failed = 1
end
let pc2 = floor(q2_qc1*1e14+0.5)/100
echo "open_loop: 1/4 single cycle c1: charge per phase $&pc0 $&pc1 $&pc2 pC"
* 1/2 steady state
let vo_hss = -999
meas tran vo_hss avg v(o_hss) from=4.01e-06 to=5.51e-06
if vo_hss = -999
  echo "open_loop: MEASURE FAILED vo_hss"
  let failed = 1
end
let ein_hss = -999
meas tran ein_hss integ i(Vin_hss) from=4.01e-06 to=5.51e-06
if ein_hss = -999
  echo "open_loop: MEASURE FAILED ein_hss"
  let failed = 1
end
let pout_hss = v(o_hss)*i(Vsense_hss)
let eout_hss = -999
meas tran eout_hss integ pout_hss from=4.01e-06 to=5.51e-06
if eout_hss = -999
  echo "open_loop: MEASURE FAILED eout_hss"
  let failed = 1
end
let pgate_hss = 0
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G1_0)) - i(Vg_hss_G1_0))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G1_1)) - i(Vg_hss_G1_1))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G1_2)) - i(Vg_hss_G1_2))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G1_3)) - i(Vg_hss_G1_3))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G1_4)) - i(Vg_hss_G1_4))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G1_5)) - i(Vg_hss_G1_5))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G2_0)) - i(Vg_hss_G2_0))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G2_1)) - i(Vg_hss_G2_1))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G2_2)) - i(Vg_hss_G2_2))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G2_3)) - i(Vg_hss_G2_3))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G2_4)) - i(Vg_hss_G2_4))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G2_5)) - i(Vg_hss_G2_5))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G3N)) - i(Vg_hss_G3N))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G4N)) - i(Vg_hss_G4N))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G5N)) - i(Vg_hss_G5N))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G6N)) - i(Vg_hss_G6N))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G7)) - i(Vg_hss_G7))/2
let pgate_hss = pgate_hss + (abs(i(Vg_hss_G8)) - i(Vg_hss_G8))/2
let egate_hss = -999
meas tran egate_hss integ pgate_hss from=4.01e-06 to=5.51e-06
if egate_hss = -999
  echo "open_loop: MEASURE FAILED egate_hss"
  let failed = 1
end
let b1hi_hss = -999
meas tran b1hi_hss max v(xst_hss.b1) from=4.01e-06 to=5.51e-06
if b1hi_hss = -999
  echo "open_loop: MEASURE FAILED b1hi_hss"
  let failed = 1
end
let b1lo_hss = -999
meas tran b1lo_hss min v(xst_hss.b1) from=4.01e-06 to=5.51e-06
if b1lo_hss = -999
  echo "open_loop: MEASURE FAILED b1lo_hss"
  let failed = 1
end
let b2hi_hss = -999
meas tran b2hi_hss max v(xst_hss.b2) from=4.01e-06 to=5.51e-06
if b2hi_hss = -999
  echo "open_loop: MEASURE FAILED b2hi_hss"
  let failed = 1
end
let b2lo_hss = -999
meas tran b2lo_hss min v(xst_hss.b2) from=4.01e-06 to=5.51e-06
if b2lo_hss = -999
  echo "open_loop: MEASURE FAILED b2lo_hss"
  let failed = 1
end
let rout = floor((0.5*supply - vo_hss)/0.0001 + 0.5)
let vmv = floor(vo_hss*1e4+0.5)/10
let ein = -ein_hss*supply/6*1e12
let eout = eout_hss/6*1e12
let egate = supply*egate_hss/6*1e12
let swing = (b1hi_hss - b1lo_hss + b2hi_hss - b2lo_hss)/2
let swingsq = ((b1hi_hss - b1lo_hss)^2 + (b2hi_hss - b2lo_hss)^2)/2
let ebp_vin = bottom*swing*supply*1e12
let ebp_sq = bottom*swingsq*1e12
let eff = floor(1000*eout/ein+0.5)/10
echo "open_loop: 1/2 steady code 63: vout $&vmv mV, rout $&rout ohm, per cycle: in $&ein pJ, out $&eout pJ, gates $&egate pJ, bottom plates $&ebp_sq to $&ebp_vin pJ, efficiency $&eff %"
* 1/2 single cycle hc63
let q0_hc63 = -999
meas tran q0_hc63 integ i(Vsense_hc63) from=1e-08 to=1.35e-07
if q0_hc63 = -999
  echo "open_loop: MEASURE FAILED q0_hc63"
  let failed = 1
end
let pc0 = floor(q0_hc63*1e14+0.5)/100
let q1_hc63 = -999
meas tran q1_hc63 integ i(Vsense_hc63) from=1.35e-07 to=2.6e-07
if q1_hc63 = -999
  echo "open_loop: MEASURE FAILED q1_hc63"
  let failed = 1
end
let pc1 = floor(q1_hc63*1e14+0.5)/100
let q2_hc63 = -999
meas tran q2_hc63 integ i(Vsense_hc63) from=2.6e-07 to=3.85e-07
if q2_hc63 = -999
  echo "open_loop: MEASURE FAILED q2_hc63"
  let failed = 1
end
let pc2 = floor(q2_hc63*1e14+0.5)/100
let q3_hc63 = -999
meas tran q3_hc63 integ i(Vsense_hc63) from=3.85e-07 to=5.1e-07
if q3_hc63 = -999
  echo "open_loop: MEASURE FAILED q3_hc63"
  let failed = 1
end
let pc3 = floor(q3_hc63*1e14+0.5)/100
echo "open_loop: 1/2 single cycle c63: charge per phase $&pc0 $&pc1 $&pc2 $&pc3 pC"
* 1/2 single cycle hc1
let q0_hc1 = -999
meas tran q0_hc1 integ i(Vsense_hc1) from=1e-08 to=1.35e-07
if q0_hc1 = -999
  echo "open_loop: MEASURE FAILED q0_hc1"
  let failed = 1
end
let pc0 = floor(q0_hc1*1e14+0.5)/100
let q1_hc1 = -999
meas tran q1_hc1 integ i(Vsense_hc1) from=1.35e-07 to=2.6e-07
if q1_hc1 = -999
  echo "open_loop: MEASURE FAILED q1_hc1"
  let failed = 1
end
let pc1 = floor(q1_hc1*1e14+0.5)/100
let q2_hc1 = -999
meas tran q2_hc1 integ i(Vsense_hc1) from=2.6e-07 to=3.85e-07
if q2_hc1 = -999
  echo "open_loop: MEASURE FAILED q2_hc1"
  let failed = 1
end
let pc2 = floor(q2_hc1*1e14+0.5)/100
let q3_hc1 = -999
meas tran q3_hc1 integ i(Vsense_hc1) from=3.85e-07 to=5.1e-07
if q3_hc1 = -999
  echo "open_loop: MEASURE FAILED q3_hc1"
  let failed = 1
end
let pc3 = floor(q3_hc1*1e14+0.5)/100
echo "open_loop: 1/2 single cycle c1: charge per phase $&pc0 $&pc1 $&pc2 $&pc3 pC"
* 2/3 steady state
let vo_tss = -999
meas tran vo_tss avg v(o_tss) from=4.26e-06 to=5.76e-06
if vo_tss = -999
  echo "open_loop: MEASURE FAILED vo_tss"
  let failed = 1
end
let ein_tss = -999
meas tran ein_tss integ i(Vin_tss) from=4.26e-06 to=5.76e-06
if ein_tss = -999
  echo "open_loop: MEASURE FAILED ein_tss"
  let failed = 1
end
let pout_tss = v(o_tss)*i(Vsense_tss)
let eout_tss = -999
meas tran eout_tss integ pout_tss from=4.26e-06 to=5.76e-06
if eout_tss = -999
  echo "open_loop: MEASURE FAILED eout_tss"
  let failed = 1
end
let pgate_tss = 0
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G1_0)) - i(Vg_tss_G1_0))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G1_1)) - i(Vg_tss_G1_1))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G1_2)) - i(Vg_tss_G1_2))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G1_3)) - i(Vg_tss_G1_3))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G1_4)) - i(Vg_tss_G1_4))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G1_5)) - i(Vg_tss_G1_5))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G2_0)) - i(Vg_tss_G2_0))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G2_1)) - i(Vg_tss_G2_1))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G2_2)) - i(Vg_tss_G2_2))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G2_3)) - i(Vg_tss_G2_3))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G2_4)) - i(Vg_tss_G2_4))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G2_5)) - i(Vg_tss_G2_5))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G3P)) - i(Vg_tss_G3P))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G5P)) - i(Vg_tss_G5P))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G6P)) - i(Vg_tss_G6P))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G8)) - i(Vg_tss_G8))/2
let pgate_tss = pgate_tss + (abs(i(Vg_tss_G9N)) - i(Vg_tss_G9N))/2
let egate_tss = -999
meas tran egate_tss integ pgate_tss from=4.26e-06 to=5.76e-06
if egate_tss = -999
  echo "open_loop: MEASURE FAILED egate_tss"
  let failed = 1
end
let b1hi_tss = -999
meas tran b1hi_tss max v(xst_tss.b1) from=4.26e-06 to=5.76e-06
if b1hi_tss = -999
  echo "open_loop: MEASURE FAILED b1hi_tss"
  let failed = 1
end
let b1lo_tss = -999
meas tran b1lo_tss min v(xst_tss.b1) from=4.26e-06 to=5.76e-06
if b1lo_tss = -999
  echo "open_loop: MEASURE FAILED b1lo_tss"
  let failed = 1
end
let b2hi_tss = -999
meas tran b2hi_tss max v(xst_tss.b2) from=4.26e-06 to=5.76e-06
if b2hi_tss = -999
  echo "open_loop: MEASURE FAILED b2hi_tss"
  let failed = 1
end
let b2lo_tss = -999
meas tran b2lo_tss min v(xst_tss.b2) from=4.26e-06 to=5.76e-06
if b2lo_tss = -999
  echo "open_loop: MEASURE FAILED b2lo_tss"
  let failed = 1
end
let rout = floor((0.666667*supply - vo_tss)/0.0001 + 0.5)
let vmv = floor(vo_tss*1e4+0.5)/10
let ein = -ein_tss*supply/6*1e12
let eout = eout_tss/6*1e12
let egate = supply*egate_tss/6*1e12
let swing = (b1hi_tss - b1lo_tss + b2hi_tss - b2lo_tss)/1
let swingsq = ((b1hi_tss - b1lo_tss)^2 + (b2hi_tss - b2lo_tss)^2)/1
let ebp_vin = bottom*swing*supply*1e12
let ebp_sq = bottom*swingsq*1e12
let eff = floor(1000*eout/ein+0.5)/10
echo "open_loop: 2/3 steady code 63: vout $&vmv mV, rout $&rout ohm, per cycle: in $&ein pJ, out $&eout pJ, gates $&egate pJ, bottom plates $&ebp_sq to $&ebp_vin pJ, efficiency $&eff %"
* 2/3 single cycle tc63
let q0_tc63 = -999
meas tran q0_tc63 integ i(Vsense_tc63) from=1e-08 to=1.35e-07
if q0_tc63 = -999
  echo "open_loop: MEASURE FAILED q0_tc63"
  let failed = 1
end
let pc0 = floor(q0_tc63*1e14+0.5)/100
let q1_tc63 = -999
meas tran q1_tc63 integ i(Vsense_tc63) from=1.35e-07 to=2.6e-07
if q1_tc63 = -999
  echo "open_loop: MEASURE FAILED q1_tc63"
  let failed = 1
end
let pc1 = floor(q1_tc63*1e14+0.5)/100
echo "open_loop: 2/3 single cycle c63: charge per phase $&pc0 $&pc1 pC"
* 2/3 single cycle tc1
let q0_tc1 = -999
meas tran q0_tc1 integ i(Vsense_tc1) from=1e-08 to=1.35e-07
if q0_tc1 = -999
  echo "open_loop: MEASURE FAILED q0_tc1"
  let failed = 1
end
let pc0 = floor(q0_tc1*1e14+0.5)/100
let q1_tc1 = -999
meas tran q1_tc1 integ i(Vsense_tc1) from=1.35e-07 to=2.6e-07
if q1_tc1 = -999
  echo "open_loop: MEASURE FAILED q1_tc1"
  let failed = 1
end
let pc1 = floor(q1_tc1*1e14+0.5)/100
echo "open_loop: 2/3 single cycle c1: charge per phase $&pc0 $&pc1 pC"
if failed = 1
  echo "open_loop: some measures failed"
end
echo "open_loop: done"
.endc
.end
