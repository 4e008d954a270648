* logic in its reset state, for benches without the charge-cycle logic
.subckt logic_reset VDD18 HOLD18 CLK18 RESETN18 PRE18 TERM18 RCH18 DPM18 GND
XHOLD GND GND GND VDD18 VDD18 HOLD18 sky130_fd_sc_hd__buf_1
XLOADS VDD18 CLK18 RESETN18 PRE18 TERM18 RCH18 DPM18 GND logic_loads
.ends logic_reset

* a kit cell input on each logic input
.subckt logic_loads VDD18 CLK18 RESETN18 PRE18 TERM18 RCH18 DPM18 GND
XCLK CLK18 GND GND VDD18 VDD18 clkn sky130_fd_sc_hd__inv_1
XRESET RESETN18 GND GND VDD18 VDD18 resetn sky130_fd_sc_hd__inv_1
XPRE PRE18 GND GND VDD18 VDD18 pren sky130_fd_sc_hd__inv_1
XTERM TERM18 GND GND VDD18 VDD18 termn sky130_fd_sc_hd__inv_1
XRCH RCH18 GND GND VDD18 VDD18 rchn sky130_fd_sc_hd__inv_1
XDPM DPM18 GND GND VDD18 VDD18 dpmn sky130_fd_sc_hd__inv_1
.ends logic_loads
