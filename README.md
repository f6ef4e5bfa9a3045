# Ciel-Tally

Ciel-Tally is a pixel-level digital integration channel for a SWIR InGaAs line-scan readout in IHP
SG13G2. The detector current discharges an integration node of about 20 fF from VRESET (0.85 V). Each
time the node falls to the trimmed threshold VTRIM, a PMOS-input comparator fires a one-shot of about
5 ns that resets the node and adds one count to an 18-bit frame counter, so each count stands for one
packet of 62500 e-. A successive-approximation search calibrates the packet at every enable. The bench
switches a 10 nA reference in while `en` is high and `ready` is low, the controller waits 12 us for
its pin to settle, and the search then times eight packets of the reference against the 20 MHz clock
and sets a 5-bit trim of the threshold between 0.275 and 0.425 V. `en` must rise no sooner than
250 us after AVDD and IBIAS reach their levels, because `vb` charges its 5 pF from 8 nA, the reference
pin follows it, and a search started earlier can set the packet outside its limit. In `startup`
(`signoff sim crossings/crossings.toml startup --corner NAME`, run once at each corner on the circuits
of commit aa1340e, the front end extracted and the trim DAC and the bias as schematics), the supply,
the references and IBIAS rise together from zero in 1 us with no initial condition: `vb` comes within
1 mV of its final level 123.0, 219.3 and 13.5 us after they are up (typ, slow_cold, fast_hot), and
with `en` at 250 us the search finds codes 17, 21 and 12, those of the channel runs from a settled
bias, and packets of 62732, 62439 and 62336 e-. The controller is synthesisable
SystemVerilog and runs inside ngspice through d_cosim and Verilator. The four front-end blocks are
drawn by one klayout.db script, and every bench simulates their extracted netlists; the trim DAC and
the bias stay schematics. A real-number SystemVerilog model of the channel (`doc/model.rst`) takes its
parameters from block simulations at each corner and runs the 20 ms count-against-current sweep.

```
              +-------------------- front end ---------------------------+
 det  ------> | input stage --int--+-- cmim + reset switch <----+          |
 iref ------> | DI, DI_ref,        |                            | rst      |
              | cascodes, steering +--> comparator --cmp--> one-shot ----+-----> tick
              +--------------------------^-------------------------------+
 vreset, vref --> trim DAC --vtrim-------+      ^ trim, trim_b    ^ hold, run, cal and complements
 ibias ---------> bias --vb, vbc, vbn, vbp --> analog blocks      |
 clk, en, pd, stop -----------------------------> controller -----+--> count[17:0], ready, trim[4:0]
```

The DI and its cascode sit on `vb` and `vbc`, each from a master of its own with its source at AVSS,
so the DI keeps its drain voltage at a few UT independent of threshold. IBIAS is split into those
masters and the master of the switched comparator and one-shot bias by PMOS devices whose wells sit at
the `ibias` pin, so nothing on `vb` or `vbc` is ever switched and power-down draws no more from AVDD.
Each path's select and dump switches are minimum NMOS devices. The two paths join on one minimum NMOS
node device with its gate at AVDD, so the level where their drains stop following the node is the
same in calibration and in counting. The reset switch is the only PMOS on the node. Each DI shares
its drain diffusion with its cascode's source, so no wire on the DI drain couples to the node's
moving wires.

## Results

Every figure below comes from one `.ci/run` of commit 5d2d127 on a clean clone with an empty HOME and
nothing else running, on the extracted netlists of the four drawn front-end blocks (see Layout), with
the trim DAC and the bias as schematics with the kit's junctions, and the controller in the loop
through d_cosim. signoff labels a row "met on the schematic" whenever a block of its bench is a
schematic, which in the channel and model benches is the trim DAC and the bias; the front end in them
is extracted. The verdict of `signoff/tally.toml` was `SIGNOFF OPEN`, and the four drawn blocks'
configurations passed. Only the rows of the controller's flow, which is not built yet, fail; they
stand in `signoff/pending`. `.ci/run` took 993 s on the 8 cores of a machine on which a
`loop_packets` run at typ takes 31 s of one core.

| row | limit | typ | slow_cold | fast_hot | bench | state |
|---|---|---|---|---|---|---|
| function_typ, function | 19 to 21 counts in 20 us | 20 | 20 | 20 | channel | met |
| one_count_per_reset | 0 | 0 | 0 | 0 | channel | met |
| packet_10n | 62500 e- within 1.5 % | 62690; seeds 62158 to 62767 | 62400; seeds 62267 to 62576 | 62291; seeds 62265 to 62749 | channel | met |
| trim_margin | codes 4 to 27 | 17; seeds 14 to 20 | 21; seeds 17 to 23 | 12; seeds 8 to 14 | channel | met |
| packet_match | at most 3 % | 1.21 % | 1.24 % | 1.63 % | lowcurrent | met |
| packet_match_low_supply, 1.08 V | at most 3 % | | | 1.51 % | lowcurrent | met |
| calibration_time | at most 60 us | 53.3 us | 53.8 us | 53.5 us | channel | met |
| wake_time | at most 2 us | 1.15 us | 1.15 us | 1.15 us | wake | met |
| wake_first_packet | at most 1 % | 0.28 % | 0.18 % | 0.08 % | wake | met |
| wake_keeps_trim | 0 codes | 0 | 0 | 0 | wake | met |
| power | at most 10 uW at typ | 5.02 uW | | | channel | met |
| powerdown_current | at most 50 nA at fast_hot | | | 28.2 nA | pdcurrent | met |
| packet_noise, at 85 C | at most 150 e- rms | 76.8 | 79.6 | 73.7 | noise | met |
| packet_noise_low, stretch | at most 80 e- rms | see below | see below | see below | noise | missed |
| packet_10n_tight, stretch | within 1 % | as packet_10n | as packet_10n | as packet_10n | channel | met |
| model_period | at most 1 % | 0.026 % | 0.010 % | 0.075 % | model | met |
| model_trim | codes 4 to 27 | 17 | 21 | 12 | model | met |
| model_packet_e | 62500 e- within 1.5 % | 62673 | 62396 | 62249 | model | met |
| reset_residual | at most 1 mV | 0.43 mV | 0.82 mV | 0.16 mV | reset_residual | met |
| reset_pulse_short, reset_pulse_long | 3 to 6 ns | 4.85 ns | 5.26 ns | 4.78 to 4.79 ns | reset_residual | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic | met |
| flow rows | | | | | | not built |

The channel runs cover the nominal run and five fixed mismatch seeds at each corner; the first
figure of a cell is the nominal run. The model finds the same codes as the nominal channel runs.
`model_period` is the worst of codes 4, 16 and 27, at which the model and the transistor loop gave
these periods (ns, model / transistors):

| code | typ | slow_cold | fast_hot |
|---|---|---|---|
| 4 | 1136.22 / 1136.51 | 1181.44 / 1181.35 | 1074.39 / 1075.19 |
| 16 | 1014.46 / 1014.62 | 1053.11 / 1053.00 | 959.15 / 959.71 |
| 27 | 903.16 / 903.28 | 936.29 / 936.21 | 853.86 / 854.33 |

The block rows, from their benches at each corner in the same run, all on the extracted blocks; the
first four are the rows of the drawn blocks' own configurations:

| block row | limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| detector pin excursion at the run edge (`tally_input`) | at most 0.2 mV | 0.0127 mV | 0.0109 mV | 0.0107 mV |
| node leakage over the ramp at 0.5 nA, mean of 21 points (`tally_integrator`) | at most 1.25 pA | 0.096 pA | 0.068 pA | 0.803 pA |
| comparator lag behind its trip point, 0.5 mV/ns at 0.35 V (`tally_comparator`) | at most 12 ns | 9.08 ns | 7.50 ns | 10.23 ns |
| one-shot pulse (`tally_oneshot`) | 3 to 6 ns | 4.41 ns | 4.64 ns | 4.81 ns |
| the node leakage at AVDD 1.08 V (`node_leakage_low_supply`) | at most 1.25 pA | | | 0.298 pA |
| reference pin excursion at the cal edge | at most 0.2 mV | 0.0103 mV | 0.0082 mV | 0.0111 mV |
| detector pin's drain sensitivity at 10 nA | at most 0.3 mV/V | 0.098 | 0.092 | 0.162 |
| smallest DI drain voltage, 0.5 and 10 nA | at least 4 UT | 6.65 | 7.14 | 4.79 |
| reference pin from its final level at the first trial | at most 0.05 mV | 0.0162 | 0.0134 | 0.0086 |
| comparator current | at most 4 uA | 3.48 uA | 3.32 uA | 3.57 uA |
| one-shot blanking | 110 to 250 ns | 161 ns | 130 ns | 199 ns |
| pulse in the loop at 0.1 nA, pulses for a glitch of a few mV | 3 to 6 ns, 1 | 4.41 ns, 1 | 4.65 ns, 1 | 4.81 ns, 1 |
| bias current in power-down | at most 21 nA | 20.00 nA | 20.00 nA | 20.26 nA |
| trim step | 4.36 to 5.32 mV | 4.90 mV | 4.90 mV | 4.91 mV |
| tick rate at 1 and 10 uA | 4 to 10 MHz | 5.43 | 6.57 | 5.01 |
| last tick of 3 us at 1 and 10 uA | at least 2.7 us | 2.89 us | 2.88 us | 2.92 us |
| loop of comparator, one-shot and integrator reaches 30 us, reset pulses inside the blanking | 30 us, 0 | 30, 0 | 30, 0 | 30, 0 |

The one-shot's own bench and the loop bias it from ideal 100 nA references; in `reset_residual` and
the channel it takes `vbn` from the bias block, which gives the pulse of the table above.

The noise figure is an estimate: kTC of the node from its capacitance at 85 C, added in quadrature to
the comparator's and ladder's noise from `.noise` at the crossing, referred to the input with the
low-frequency gain and integrated from 50 Hz to 10 GHz. At 85 C the node is 19.3, 20.3 and 18.2 fF
(typ, slow_cold, fast_hot), and the estimate is 76.8, 79.6 and 73.7 e- rms (`noise`), which meets
the 150 e- row. These figures are low, because the comparator's noise is referred from `cmp`, where
the inverters narrow the band below what a crossing passes; referred from the amplifier's output
`stage`, the estimate is above 80 e- at 85 C, so the 80 e- stretch row is missed. signoff prints the
stretch row from the `noise` bench's figure, and reads it as met.

Three planted faults ran on patched copies in the same `.ci/run`:

| fault | slip | caught by |
|---|---|---|
| `tests/faults/cascode_on_vb.patch` | the detector cascode's gate left on `vb`, in the schematic and the layout | `di_headroom`: 0.76 to 0.87 UT at the three corners |
| `tests/faults/cmim_half_area.patch` | the integration capacitor drawn at half its area, in the schematic and the layout | `model_trim`: the model's own calibration ends at code 0 at the three corners |
| `tests/faults/joined_via_missing.patch` | the metal1 column from the joined diffusion to the node device left out | LVS of `tally_input` |

`doc/failures.rst` records each design failure met so far with its cause and fix, among them the three
layouts of the input stage that the first packet after wake took, and the bias block's currents that
stretched the reset pulse. Everything that is not met or not built stands in `signoff/pending` with
its reason.

## Model

`model/tally_analog.sv` holds the node, the comparator and the one-shot as the plan's equations, and
`model/tally_model.sv` joins it to `rtl/tally_controller.sv`, so that the model calibrates and counts
as the channel does. Its parameters come from the block simulations that the `model` bench makes at
each corner, and it runs in Icarus Verilog. `doc/model.rst` gives the equations, the bench and the
sweep. The 20 ms sweep of `make sweep` in `doc/sweep.csv` ran the model at 33 currents from 0.1 to
10 nA at each corner after its own calibration: the counts lie within 0.32 % of full scale of a
straight line, and the count-to-current law with one dead time reads the current within 1.04 % over
the whole range and within 0.22 % from 1 nA up.

![the sweep](doc/sweep.png)

## Layout

`layout/frontend.py` draws the four leaf blocks of the front end with klayout.db and the kit's
SG13_dev PCells, one cell each, into `build/gds/` (`make layout`). The integrator, the comparator and
the one-shot are each a row of NMOS with its gates contacted below and a row of PMOS or flipped NMOS
above it, with one channel of metal3 tracks between them and gate channels outside; NMOS stubs reach
the channel on metal2 and the upper row's on metal4, so they never meet. The input stage is one chain
of shared diffusions with its dump switches and node device standing over it. Every wire is placed
explicitly in the block's function; the script holds no router. The trim DAC and the bias stay
schematics.

![the four drawn blocks](doc/frontend_layout.png)

The picture shows, left to right, the input stage, the integrator, the comparator and the one-shot.
`layout/picture.py` generates it from `build/gds/` (`make picture`).

| block | area | wiring | layout |
|---|---|---|---|
| input stage | 299.9 um2 | 12.4 fF | one chain, mirror-symmetric about the joined diffusion: a dummy, the detector DI on its cascode's source diffusion, the two select switches, the reference cascode and DI, a dummy; the dump switches and the node device stand upright over the diffusions that they drain, on metal1 columns 0.5 and 1.4 um long |
| integrator | 157.0 um2 | 26.4 fF | cmim of 2.68 um with its top plate on the node and its bottom plate on `avss` under it; the node leaves on TopMetal1 to a via stack beside the plate; the reset switch's devices nearest the capacitor, the reset drive farthest |
| comparator | 435.3 um2 | 55.7 fF | input pair as halves of 0.5 um in a line A B B A with end dummies, in an n-well of its own on `tail`; each fast net as short local metal, the controls contacted outside the rows; the tail and starved-supply fingers in a stack |
| one-shot | 284.4 um2 | 50.1 fF | the delay sink (3.3 um long), with a substrate tie beyond its far end, and the blanking capacitor at one end, the pins of `cmp` and `rst` at the other, so that the level above keeps them away from the node |

Area is the cell's box and wiring the sum of the extracted coupling capacitances, from signoff's
`area_um2` and `wiring_fF` in the `.ci/run` of the results. `signoff extract` of the same layout gives
the nets that matter:

| net | wiring | net | wiring |
|---|---|---|---|
| node, integrator | 3.09 fF | comparator `inp` | 1.34 fF |
| node, input stage | 0.74 fF | comparator `sharp`, `stage`, `fold` | 0.68, 1.65, 1.32 fF |
| `joined` | 0.33 fF | comparator `dp`, `first` | 2.46, 3.75 fF |
| `det_c`, `ref_c` | 0.16, 0.16 fF | one-shot `delay`, `armed` | 5.36, 4.48 fF |

The DI drains `det_x` and `ref_x` are shared diffusions with no wire, and couple 2 aF to their own
cascode drains and nothing to `joined` or the node. After each reset pulse `joined` and the drain
behind it are still a few mV short of the level where the node device holds them, and every steady
packet draws that charge from the node while the first packet after a hold does not, so their wiring
is kept small; the first packet after wake depends on it (`doc/failures.rst`).

Each drawn block has a configuration of kind `analog` in `signoff/` with one row on that block and
its neighbours in that row's bench listed as drawn cells, which brings the kit's DRC, LVS and Magic's
extraction:

| configuration | row | bench | DRC, LVS |
|---|---|---|---|
| `tally_input` | `detector_pin_step` | `input_pin_step` | clean, match |
| `tally_integrator` | `node_leakage` | `input_leakage` | clean, match |
| `tally_comparator` | `comparator_lag` | `comparator_delay` | clean, match |
| `tally_oneshot` | `oneshot_width` | `oneshot_pulse` | clean, match |

signoff's DRC runs the kit's KLayout deck, which misses the space beside a wide line (M1.e to M5.e)
and the distance from each part of a device to its tie (LU.b), for the reason in the `drc_deck` row
of `signoff/pending`. `make layout` therefore runs `layout/rules.py`, which checks M1.e to M5.e,
LU.a and LU.b on each part of the four blocks and fails the build on any violation; it finds none.

Magic extracts each finger of a device as a device of its own. `make extracted` writes Magic's
netlist of each block and `layout/parallel.py` joins the fingers of each device into one device of ng
fingers with their areas summed, which the configurations simulate through their `extracted` key;
this cut a 20 us channel run at typ from 63.7 to 50.7 s. The wires between the blocks are not drawn,
so `tally_frontend` keeps estimates for the node (1 fF), `cmp` (0.5 fF) and `tick` (1 fF).

## Crossings

The ranges of the specification also allow corners that CI does not run. `crossings/crossings.toml`
adds them to `signoff/tally.toml`, and each block's shortest bench ran once at each of them with
`signoff sim crossings/crossings.toml BENCH --corner NAME`, on the blocks as they are in this tree:
the drawn blocks extracted, the trim DAC and the bias as schematics. The channel ran once at
fast_hot_low, outside CI.

| block and bench | figure | fast_hot_low (ff, 1.08 V, 85 C) | slow_hot (ss, 1.08 V, 85 C) | fast_cold (ff, 1.32 V, -40 C) | fast_wcs (ff, wcs passives) | slow_bcs (ss, bcs passives) |
|---|---|---|---|---|---|---|
| input stage, `input_leakage` | mean node leakage, pA | -0.298 | -0.273 | -0.282 | -0.803 | -0.068 |
| input stage, `input_leakage` | pin drain sensitivity, mV/V | 0.162 | 0.125 | 0.082 | 0.162 | 0.092 |
| input stage, `input_leakage` | smallest DI drain voltage, UT | 4.79 | 6.42 | 6.99 | 4.79 | 7.14 |
| input stage, `input_pin_step` | reference pin from final at 12.3 us, mV | 0.0084 | 0.0058 | 0.0139 | 0.0084 | 0.0150 |
| bias, `bias_levels` | current in power-down, nA | 20.25 | 20.00 | 20.00 | 20.26 | 20.00 |
| trim DAC, `trimdac_steps` | steps, mV | 4.91 | 4.88 | 4.93 | 4.89 to 4.90 | 4.91 |
| comparator, `comparator_delay` | lag, ns / current, uA | 9.49 / 3.53 | 9.02 / 3.41 | 8.54 / 3.52 | 10.23 / 3.57 | 7.50 / 3.32 |
| one-shot, `oneshot_pulse` | pulse / blanking, ns | 4.60 / 157.0 | 5.34 / 143.1 | 3.84 / 175.8 | 4.83 / 224.3 | 4.60 / 116.4 |
| one-shot, `oneshot_glitch` | pulses for one crossing | 1 | 1 | 1 | 1 | 1 |
| loop, `loop_packets` | simulated time reached of 30 us | 30 | 30 | 30 | 30 | 30 |
| integrator and one-shot, `reset_residual` | longest pulse, ns / residual, mV | 4.67 / 0.31 | 5.94 / 0.66 | 4.14 / 0.22 | 4.79 / 0.15 | 5.24 / 0.67 |
| channel, `channel` | packet, e- / trim code / counts in 20 us | 62239 / 11 / 20 | | | | |

Every row of the blocks holds at every crossing. The blanking comes within 6.4 ns of its lower limit
at slow_bcs and 25.8 ns of its upper one at fast_wcs, the pulse within 0.84 ns of its lower limit at
fast_cold, and the channel's pulse within 0.06 ns of its upper limit at slow_hot.

## Use

Two commands set up a fresh machine of this project's kind and run the channel:

| command | what it does |
|---|---|
| `make signoff` | installs the Python packages, builds the controller library and the model from source, draws and extracts the front end (`make extracted`) and runs `signoff run signoff/tally.toml` |
| `make test` | installs the Python packages, builds the controller library, and runs the tests of the measurement code and the model's figures, and the controller benches in Icarus |

The project needs the `signoff` command, which runs every bench of `signoff/tally.toml` at the
typical, slow and fast corners, with five fixed mismatch seeds where a row asks for them, and judges
each figure against the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.
While designing, `signoff sim signoff/tally.toml BENCH --corner typ --samples 0` runs one bench at one
corner.

`make sweep` runs the 20 ms count-against-current sweep on the model at each corner and rewrites
`doc/sweep.csv` and `doc/sweep.png`; it takes about 15 minutes on 3 cores and is not part of CI.
It installs matplotlib 3.11.2 for the plot.

`.ci/run` installs make, Icarus Verilog and Verilator from Debian's packages where the machine lacks
them, and `make setup` installs numpy 2.4.6 and pytest 8.4.2. ngspice 45 with its d_cosim code model,
KLayout with its Python module, and the ihp-sg13g2 kit under `$PDK_ROOT` must come with the machine,
and `.ci/run` fails with a message that names the one that is missing. `.ci/run` then runs the four
drawn blocks' configurations beside `signoff/tally.toml`.

## Benches

Each bench is a plain ngspice deck in `benches/`, listed in `signoff/tally.toml` or, for `startup`,
which CI does not run, in `crossings/crossings.toml`, except `model`, whose command
(`python3 -m model`) writes its decks from those named `benches/model_*.sp`, and `logic`. The
channel decks run the whole circuit with the controller and write waveforms that `measure/` turns
into figures. The loop and channel decks run with gear integration, reltol 1e-5, trtol 1 and a 5 ns
maximum step, `lowcurrent` with a 20 ns maximum step, `overload` with a 2 ns one,
and `wake` and `pdcurrent` with reltol 1e-4 (see `doc/failures.rst`). The times are the spans of each
run in the `.ci/run` of the results, from its deck's writing to its log's last line, with eight runs
sharing the 8 cores and the drawn blocks' configurations running beside them at the start; each run
is one thread, so a span bounds its CPU time. No run took more than 5 minutes.

| bench | what it runs | simulated | runs | time per run |
|---|---|---|---|---|
| channel | enable, reference settling, calibration, a 20 us frame at 10 nA | 78 us | 18 | 182 to 240 s |
| lowcurrent | calibration, packets at 0.5 nA, 10 nA after the detector settles | 229 us | 4 | 214 to 266 s |
| model | taps, trip points, pin levels, leakage, the charge at nine codes, the lag at seven slopes, noise; the model held at codes 4, 16 and 27 and calibrating; the transistor loop at the three codes | 23 ngspice runs | 3 | 120 to 137 s |
| wake | calibration, steady packets, power-down, wake | 71 us | 3 | 105 to 116 s |
| pdcurrent | power-down in the dark | 4 us | 1 | 2 s |
| noise | node capacitance, comparator trip point, `.noise` | no transient | 3 | 4 to 5 s |
| logic | controller bench and reset test in Icarus | 12.2 ms | 1 | 4 s |
| overload | front end at 1 or 10 uA | 3 us | 6 | 36 to 52 s |
| loop_packets | comparator, one-shot and integrator, 10 nA packets | 30 us | 3 | 33 to 36 s |
| reset_residual | front end and bias block, 10 nA packets at the threshold of code 4 | 4.6 us | 3 | 7 to 8 s |
| trimdac_steps | every code of the ladder, and sleep | 34 us | 3 | 14 to 17 s |
| comparator_delay | trip points, 0.5 mV/ns ramps from VRESET at three thresholds | 3.3 and 2 x 1.3 us | 3 | 10 to 13 s |
| oneshot_pulse | pulse, refire, short input pulse, sleep | 1.1 us | 3 | 9 to 11 s |
| oneshot_glitch | crossings at 0.1 and 10 nA with a glitch on VTRIM | 3.8 us | 3 | 24 to 25 s |
| input_pin_step | pin steps at the cal and run edges, reference switch-in, reset from 0.27 V | 24 and 44 us | 3 | 4 s |
| input_leakage | node leakage, pin slope and headroom, node capacitance | DC and AC | 4 | 1 to 2 s |
| bias_levels | bias levels and branch currents, sleep current, kicks on vb and vbc | 10 us | 3 | 1 s at most |

signoff starts the runs in the order of the rows that need them, the locked rows first: the 18
channel runs, then `lowcurrent`, `wake`, `pdcurrent`, `noise` and `model`. The run of `lowcurrent`
at 1.08 V, which only a row of the project's own needs, is the first run after them. The two faults
that rerun a row at every corner come last, after every row, and `cmim_half_area` reruns `model`
three times. In the `.ci/run` of the results the rows took 823 s and the faults 140 s.

The benches clock the controller from an event-domain oscillator rather than an analog source with
200 ps edges, because the clock reaches only the controller and an analog clock costs about 40 time
points a cycle over the whole circuit. This stands in `signoff/pending`.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: the six leaf blocks, `tally_frontend` and `tally_channel` |
| `layout/` | `frontend.py`, which draws the four front-end blocks; `rules.py`, which checks the kit's rules that signoff's DRC misses; `parallel.py`, which joins extracted fingers; `picture.py`, which generates `doc/frontend_layout.png` |
| `rtl/` | `tally_controller.sv` and the d_cosim wrapper `tally_cosim.v` |
| `model/` | the real-number model, its benches in Icarus, the model bench's command (`python3 -m model`), the sweep and its plot |
| `benches/` | ngspice decks of the channel and of each block, the decks of the model bench, and the bench supplies |
| `measure/` | figures from the channel decks' waveforms, run by signoff after each deck |
| `tb/` | the controller bench and the reset test, in Icarus |
| `signoff/` | `tally.toml`, a configuration of kind `analog` for each drawn block with their common part in `frontend/analog.toml`, the copy of the locked limits, and `pending` |
| `crossings/` | `crossings.toml`, the corners that the ranges allow and CI does not run, and the `startup` bench, which CI does not run either |
| `tests/` | tests of the measurement code, of the layout rule check and of the model bench's figures, with their inputs in `cases/`, and planted faults in `faults/` |
| `doc/` | `design_review.rst`, `failures.rst`, `model.rst`, the sweep's table and plot, and the layout picture |
