* supply and references with their source impedance
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 2
vvreset vreset_source 0 0.85
rvreset vreset_source vreset 100
cvreset vreset 0 10p
vvref vref_source 0 0.275
rvref vref_source vref 100
cvref vref 0 10p

* bias current with its shunt
vbias_rail bias_rail 0 {vdd}
ibias bias_rail ibias 20n
rbias bias_rail ibias 10G

* reference line: its switch, wire and the column's other taps
ciref iref 0 0.2p
riref iref 0 100G

* detector diode, current set by the deck through idet
vsense det detector 0
cdet det 0 1p
rdet det 0 50G

* clock, in the event domain
* an analog pulse clock costs forty time points a cycle over the whole circuit, and it reaches
* only the controller, so the bench clocks the controller directly; first rising edge at 25.1 ns
vclock_control clock_control 0 0
aclock clock_control clk clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0 rise_delay=100p fall_delay=100p)

* control drivers
ren en_source en 100
cen en 0 5f
rpd pd_source pd 100
cpd pd 0 5f
rstop stop_source stop 100
cstop stop 0 5f
