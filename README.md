# Ciel-Tally

Ciel-Tally is a pixel-level digital integration channel for a SWIR InGaAs line-scan readout in IHP
SG13G2. The detector current discharges an integration node of about 20 fF from VRESET (0.85 V). Each
time the node falls to the trimmed threshold VTRIM, a PMOS-input comparator fires a one-shot of about
5 ns that resets the node and adds one count to an 18-bit frame counter, so each count stands for one
packet of 62500 e-. A successive-approximation search calibrates the packet at every enable. The bench
switches a 10 nA reference in while `en` is high and `ready` is low, the controller waits 12 us for
its pin to settle, and the search then times eight packets of the reference against the 20 MHz clock
and sets a 5-bit trim of the threshold between 0.275 and 0.425 V. The controller is synthesisable
SystemVerilog and runs inside ngspice through d_cosim and Verilator. The four front-end blocks are
drawn by one klayout.db script, and every bench simulates their extracted netlists; the trim DAC and
the bias stay schematics.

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
same in calibration and in counting. The reset switch is the only PMOS on the node.

## Results

Every figure below comes from one `.ci/run` of commit 8c6b0e9 on a clean clone with an empty HOME, on
the extracted netlists of the four drawn front-end blocks (see Layout), with the trim DAC and the
bias as schematics with the kit's junctions, and the controller in the loop through d_cosim. signoff
labels a row "met on the schematic" whenever a block of its bench is a schematic, which in the
channel benches is the trim DAC and the bias; the front end in them is extracted. The verdict of
`signoff/tally.toml` was `SIGNOFF OPEN`, and the four drawn blocks' configurations passed. Only
`wake_first_packet` at fast_hot and the rows of the model and the controller's flow, which are not
built yet, fail; they stand in `signoff/pending`. `.ci/run` took 1305 s on the 8 cores of this
machine. An earlier `.ci/run` of 46a5d97, whose layout and netlists are the same, gave the same
figures.

| row | limit | typ | slow_cold | fast_hot | bench | state |
|---|---|---|---|---|---|---|
| function_typ, function | 19 to 21 counts in 20 us | 20 | 20 | 20 | channel | met |
| one_count_per_reset | 0 | 0 | 0 | 0 | channel | met |
| packet_10n | 62500 e- within 1.5 % | 62266; seeds 61974 to 62708 | 62283; seeds 62008 to 62733 | 62610; seeds 62334 to 62764 | channel | met |
| trim_margin | codes 4 to 27 | 19; seeds 16 to 19 | 17; seeds 14 to 17 | 18; seeds 15 to 18 | channel | met |
| packet_match | at most 3 % | 1.45 % | 1.31 % | 1.74 % | lowcurrent | met |
| packet_match_low_supply, 1.08 V | at most 3 % | | | 1.75 % | lowcurrent | met |
| calibration_time | at most 60 us | 53.6 us | 53.1 us | 53.5 us | channel | met |
| wake_time | at most 2 us | 1.15 us | 1.15 us | 1.15 us | wake | met |
| wake_first_packet | at most 1 % | 0.92 % | 0.39 % | 1.67 % | wake | missed at fast_hot |
| wake_keeps_trim | 0 codes | 0 | 0 | 0 | wake | met |
| power | at most 10 uW at typ | 5.02 uW | | | channel | met |
| powerdown_current | at most 50 nA at fast_hot | | | 28.5 nA | pdcurrent | met |
| packet_noise, at 85 C | at most 150 e- rms | 79.9 | 81.9 | 77.1 | noise | met |
| packet_noise_low, stretch | at most 80 e- rms | 79.9 | 81.9 | 77.1 | noise | missed at slow_cold |
| packet_10n_tight, stretch | within 1 % | as packet_10n | as packet_10n | as packet_10n | channel | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic | met |
| model_period, flow rows | | | | | | not built |

The channel runs cover the nominal run and five fixed mismatch seeds at each corner; the first
figure of a cell is the nominal run.

The block rows, from their benches at each corner in the same run, all on the extracted blocks; the
first four are the rows of the drawn blocks' own configurations:

| block row | limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| detector pin excursion at the run edge (`tally_input`) | at most 0.2 mV | 0.00069 mV | 0.00098 mV | 0.00056 mV |
| node leakage over the ramp at 0.5 nA, mean of 21 points (`tally_integrator`) | at most 1.25 pA | 0.096 pA | 0.067 pA | 0.799 pA |
| comparator lag behind its trip point, 0.5 mV/ns at 0.35 V (`tally_comparator`) | at most 12 ns | 9.08 ns | 7.50 ns | 10.23 ns |
| one-shot pulse (`tally_oneshot`) | 3 to 6 ns | 4.21 ns | 5.40 ns | 4.10 ns |
| the node leakage at AVDD 1.08 V (`node_leakage_low_supply`) | at most 1.25 pA | | | 0.294 pA |
| detector pin's drain sensitivity at 10 nA | at most 0.3 mV/V | 0.098 | 0.092 | 0.162 |
| smallest DI drain voltage, 0.5 and 10 nA | at least 4 UT | 6.65 | 7.14 | 4.79 |
| reference pin from its final level at the first trial | at most 0.05 mV | 0.0166 | 0.0153 | 0.0069 |
| comparator current | at most 4 uA | 3.48 uA | 3.32 uA | 3.57 uA |
| one-shot blanking | 110 to 250 ns | 160 ns | 129 ns | 198 ns |
| pulse in the loop at 0.1 nA, pulses for a glitch of a few mV | 3 to 6 ns, 1 | 4.22 ns, 1 | 5.43 ns, 1 | 4.10 ns, 1 |
| bias current in power-down | at most 21 nA | 20.00 nA | 20.00 nA | 20.25 nA |
| trim step | 4.36 to 5.32 mV | 4.89 mV | 4.88 mV | 4.89 to 4.90 mV |
| tick rate at 1 and 10 uA | 4 to 10 MHz | 5.38 | 6.54 | 4.95 |
| last tick of 3 us at 1 and 10 uA | at least 2.7 us | 2.92 us | 2.89 us | 2.95 us |
| loop of comparator, one-shot and integrator reaches 30 us, reset pulses inside the blanking | 30 us, 0 | 30, 0 | 30, 0 | 30, 0 |

The noise figure is an estimate: kTC of the node from its capacitance at 85 C, added in quadrature to
the comparator's and ladder's noise from `.noise` at the crossing, referred to the input with the
low-frequency gain and integrated from 50 Hz to 10 GHz. At 85 C the node is 20.4, 21.1 and 19.5 fF
(typ, slow_cold, fast_hot), and the estimate is 79.9, 81.9 and 77.1 e- rms (`noise`), which meets
the 150 e- row and misses the 80 e- stretch row at slow_cold.

The planted circuit fault `tests/faults/cascode_on_vb.patch` leaves the detector cascode's gate on
`vb` in the schematic and the layout alike. On the patched copy of the same `.ci/run`, `input_leakage`
on the extracted input stage gives 0.76 to 0.87 UT of DI drain voltage and 4.1 to 4.4 mV/V of pin
slope at the three corners, so the row `di_headroom` fails.

The front-end rows on the schematic, from the `.ci/run` of commit 9cdd4ee before the layout (a
14.4 fF cmim, a 2 um one-shot sink, an 18 fF blanking capacitor and wire estimates of 0.1 to 1 fF a
net), against the extracted front end of this run:

| row | schematic, typ / slow_cold / fast_hot | extracted, typ / slow_cold / fast_hot |
|---|---|---|
| packet_10n, nominal | 62419 / 62890 / 62278 e- | 62266 / 62283 / 62610 e- |
| trim code, nominal | 19 / 22 / 12 | 19 / 17 / 18 |
| packet_match | 1.13 / 1.10 / 1.55 % | 1.45 / 1.31 / 1.74 % |
| calibration_time | 53.6 / 54.0 / 53.6 us | 53.6 / 53.1 / 53.5 us |
| wake_first_packet | 0.42 / 0.074 / 0.003 % | 0.92 / 0.39 / 1.67 % |
| power, typ | 4.92 uW | 5.02 uW |
| node at 85 C (`noise`) | 20.6 / 22.2 / 19.0 fF | 20.4 / 21.1 / 19.5 fF |
| packet_noise | 80.7 / 85.1 / 76.0 e- | 79.9 / 81.9 / 77.1 e- |
| node leakage | 0.104 / 0.074 / 0.812 pA | 0.096 / 0.067 / 0.799 pA |
| comparator lag | 8.82 / 7.19 / 9.88 ns | 9.08 / 7.50 / 10.23 ns |
| one-shot pulse | 4.35 / 5.31 / 4.29 ns | 4.21 / 5.40 / 4.10 ns |
| one-shot blanking | 171 / 133 / 208 ns | 160 / 129 / 198 ns |
| tick rate at 1 and 10 uA | 5.05 / 6.35 / 4.72 MHz | 5.38 / 6.54 / 4.95 MHz |

The packet, the node, the lag, the pulse and the blanking stayed close only because the cmim, the
one-shot's sink and the blanking capacitor were resized for the extracted wiring; the first drawn
blocks moved them by 10 to 130 %. `doc/failures.rst` gives each shift and its fix, and the first
packet after wake, which stays missed at fast_hot, with its attempt.

Everything that is not met or not built stands in `signoff/pending` with its reason, and
`doc/failures.rst` records each design failure met so far with its cause and fix.

## Layout

`layout/frontend.py` draws the four leaf blocks of the front end with klayout.db and the kit's
SG13_dev PCells, one cell each, into `build/gds/` (`make layout`). Each block is a row of NMOS with
its gates contacted below and a row of PMOS or flipped NMOS above it, with one channel of metal3
tracks between them and gate channels outside; NMOS stubs reach the channel on metal2 and the upper
row's on metal4, so they never meet. Every wire is placed explicitly in the block's function; the
script holds no router. The trim DAC and the bias stay schematics.

![the four drawn blocks](doc/frontend_layout.png)

The picture shows, left to right, the input stage, the integrator, the comparator and the one-shot.
`layout/picture.py` generates it from `build/gds/` (`make picture`).

| block | area | wiring | layout |
|---|---|---|---|
| input stage | 428.1 um2 | 17.5 fF | DI pair of 6 um in one orientation between dummies of their own length, node device between them; the cascodes face each other across the select switches on shared diffusions, so the cascode row and the drain wires are mirror-symmetric about the joined diffusion |
| integrator | 154.7 um2 | 26.4 fF | cmim of 2.5 um with its top plate on the node and its bottom plate on `avss` under it; the node leaves on TopMetal1 to a via stack beside the plate; the reset switch's devices nearest the capacitor, the reset drive farthest |
| comparator | 435.3 um2 | 55.7 fF | input pair as halves of 0.5 um in a line A B B A with end dummies, in an n-well of its own on `tail`; each fast net as short local metal, the controls contacted outside the rows; the tail and starved-supply fingers in a stack |
| one-shot | 209.1 um2 | 46.1 fF | the delay sink and the blanking capacitor at one end, the pins of `cmp` and `rst` at the other, so that the level above keeps them away from the node |

Area is the cell's box and wiring the sum of the extracted coupling capacitances, from signoff's
`area_um2` and `wiring_fF` in the `.ci/run` of the results. `signoff extract` of the same layout gives
the nets that matter:

| net | wiring | net | wiring |
|---|---|---|---|
| node, integrator | 3.09 fF | comparator `inp` | 1.34 fF |
| node, input stage | 1.06 fF | comparator `sharp`, `stage`, `fold` | 0.68, 1.65, 1.32 fF |
| `joined` | 2.63 fF | comparator `dp`, `first` | 2.46, 3.75 fF |
| `det_c`, `ref_c` | 2.52, 2.52 fF | one-shot `delay`, `armed` | 4.37, 4.51 fF |

Each drawn block has a configuration of kind `analog` in `signoff/` with one row on that block and
its neighbours in that row's bench listed as drawn cells, which brings the kit's DRC, LVS and Magic's
extraction:

| configuration | row | bench | DRC, LVS |
|---|---|---|---|
| `tally_input` | `detector_pin_step` | `input_pin_step` | clean, match |
| `tally_integrator` | `node_leakage` | `input_leakage` | clean, match |
| `tally_comparator` | `comparator_lag` | `comparator_delay` | clean, match |
| `tally_oneshot` | `oneshot_width` | `oneshot_pulse` | clean, match |

Magic extracts each finger of a device as a device of its own. `make extracted` writes Magic's
netlist of each block and `layout/parallel.py` joins the fingers of each device into one device of ng
fingers with their areas summed, which the configurations simulate through their `extracted` key;
this cut a 20 us channel run at typ from 63.7 to 50.7 s. The wires between the blocks are not drawn,
so `tally_frontend` keeps estimates for the node (1 fF), `cmp` (0.5 fF) and `tick` (1 fF).

The planted layout fault `tests/faults/joined_via_missing.patch` leaves out the via stack from the
joined track to the node device; LVS of `tally_input` fails on the patched copy.

## Crossings

The ranges of the specification also allow corners that CI does not run. `crossings/crossings.toml`
adds them to `signoff/tally.toml`, and each block's shortest bench ran once at each of them with
`signoff sim crossings/crossings.toml BENCH --corner NAME`. The drawn blocks' benches ran on this
tree, on their extracted netlists; `bias_levels` and `trimdac_steps` ran on the schematic before the
layout, and those blocks are unchanged since. The channel row ran once, outside CI, on the extracted
front end as drawn here, with the operating point's earlier set-up (`optran 1 1 1`), which found it.

| block and bench | figure | fast_hot_low (ff, 1.08 V, 85 C) | slow_hot (ss, 1.08 V, 85 C) | fast_cold (ff, 1.32 V, -40 C) | fast_wcs (ff, wcs passives) | slow_bcs (ss, bcs passives) |
|---|---|---|---|---|---|---|
| input stage, `input_leakage` | mean node leakage, pA | -0.294 | -0.270 | -0.282 | -0.799 | -0.067 |
| input stage, `input_leakage` | pin drain sensitivity, mV/V | 0.162 | 0.125 | 0.082 | 0.162 | 0.092 |
| input stage, `input_leakage` | smallest DI drain voltage, UT | 4.79 | 6.42 | 6.99 | 4.79 | 7.14 |
| input stage, `input_pin_step` | reference pin from final at 12.3 us, mV | 0.0068 | 0.0070 | 0.0174 | 0.0068 | 0.0181 |
| bias, `bias_levels`, schematic | current in power-down, nA | 20.24 | 20.00 | 20.00 | 20.25 | 20.00 |
| trim DAC, `trimdac_steps`, schematic | steps, mV | 4.90 | 4.87 | 4.91 | 4.88 to 4.89 | 4.89 |
| comparator, `comparator_delay` | lag, ns / current, uA | 9.49 / 3.53 | 9.02 / 3.41 | 8.54 / 3.52 | 10.23 / 3.57 | 7.50 / 3.32 |
| one-shot, `oneshot_pulse` | pulse / blanking, ns | 4.01 / 156.2 | 5.39 / 142.6 | 3.50 / 175.7 | 4.10 / 223.6 | 5.36 / 115.95 |
| one-shot, `oneshot_glitch` | pulses for one crossing | 1 | 1 | 1 | 1 | 1 |
| loop, `loop_packets` | simulated time reached of 30 us | 30 | 30 | 30 | 30 | 30 |
| channel, `channel` | packet, e- / trim code / counts in 20 us | 62424 / 13 / 20 | | | | |

Every row of the blocks holds at every crossing. The blanking comes within 6.0 ns of its lower limit
at slow_bcs and 26.4 ns of its upper one at fast_wcs, and the pulse within 0.5 ns of its lower limit
at fast_cold. The loop of comparator, one-shot and integrator stopped in ngspice at the fast process
and -40 C on the schematic while its deck ran with trtol 7; with trtol 1, which ngspice sets in every
channel deck, it finishes at all five crossings (`doc/failures.rst`).

## Use

Two commands set up a fresh machine of this project's kind and run the channel:

| command | what it does |
|---|---|
| `make signoff` | installs the Python packages, builds the controller library from source, draws and extracts the front end (`make extracted`) and runs `signoff run signoff/tally.toml` |
| `make test` | installs the Python packages, builds the controller library, and runs the tests of the measurement code and the controller benches in Icarus |

The project needs the `signoff` command, which runs every bench of `signoff/tally.toml` at the
typical, slow and fast corners, with five fixed mismatch seeds where a row asks for them, and judges
each figure against the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.
While designing, `signoff sim signoff/tally.toml BENCH --corner typ --samples 0` runs one bench at one
corner.

`.ci/run` installs make, Icarus Verilog and Verilator from Debian's packages where the machine lacks
them, and `make setup` installs numpy 2.4.6 and pytest 8.4.2. ngspice 45 with its d_cosim code model,
KLayout with its Python module, and the ihp-sg13g2 kit under `$PDK_ROOT` must come with the machine,
and `.ci/run` fails with a message that names the one that is missing. `.ci/run` then runs the four
drawn blocks' configurations beside `signoff/tally.toml`.

## Benches

Each bench is a plain ngspice deck in `benches/`, listed in `signoff/tally.toml`. The channel decks
run the whole circuit with the controller and write waveforms that `measure/` turns into figures.
The loop and channel decks run with gear integration, reltol 1e-5, trtol 1 and a 5 ns maximum step,
`lowcurrent` with a 20 ns maximum step, `overload` with a 2 ns one, and `wake` and `pdcurrent` with
reltol 1e-4 (see `doc/failures.rst`). The times are the spans of each run in the `.ci/run` of the
results, from its deck's writing to its log's last line, with eight runs sharing the 8 cores and the
drawn blocks' configurations running beside them at the start; each run is one thread, so a span
bounds its CPU time. No run took more than 8 minutes.

| bench | what it runs | simulated | runs | time per run |
|---|---|---|---|---|
| channel | enable, reference settling, calibration, a 20 us frame at 10 nA | 78 us | 18 | 308 to 397 s |
| lowcurrent | calibration, packets at 0.5 nA, 10 nA after the detector settles | 229 us | 4 | 315 to 432 s |
| wake | calibration, steady packets, power-down, wake | 71 us | 3 | 195 to 210 s |
| pdcurrent | power-down in the dark | 4 us | 1 | 6 s |
| noise | node capacitance, comparator trip point, `.noise` | no transient | 3 | 10 to 11 s |
| logic | controller bench and reset test in Icarus | 12.2 ms | 1 | under 1 s |
| overload | front end at 1 or 10 uA | 3 us | 6 | 48 to 69 s |
| loop_packets | comparator, one-shot and integrator, 10 nA packets | 30 us | 3 | 35 to 42 s |
| trimdac_steps | every code of the ladder, and sleep | 34 us | 3 | 29 to 32 s |
| comparator_delay | trip points, 0.5 mV/ns ramps from VRESET at three thresholds | 3.3 and 2 x 1.3 us | 3 | 11 to 17 s |
| oneshot_pulse | pulse, refire, short input pulse, sleep | 1.1 us | 3 | 8 to 12 s |
| oneshot_glitch | crossings at 0.1 and 10 nA with a glitch on VTRIM | 3.8 us | 3 | 21 to 26 s |
| input_pin_step | pin steps at the cal and run edges, reference switch-in, reset from 0.27 V | 24 and 44 us | 3 | 3 to 5 s |
| input_leakage | node leakage, pin slope and headroom, node capacitance | DC and AC | 4 | 1 to 2 s |
| bias_levels | bias levels and branch currents, sleep current, kicks on vb and vbc | 10 us | 3 | 1 s |

The benches clock the controller from an event-domain oscillator rather than an analog source with
200 ps edges, because the clock reaches only the controller and an analog clock costs about 40 time
points a cycle over the whole circuit. This stands in `signoff/pending`.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: the six leaf blocks, `tally_frontend` and `tally_channel` |
| `layout/` | `frontend.py`, which draws the four front-end blocks; `parallel.py`, which joins extracted fingers; `picture.py`, which generates `doc/frontend_layout.png` |
| `rtl/` | `tally_controller.sv` and the d_cosim wrapper `tally_cosim.v` |
| `benches/` | ngspice decks of the channel and of each block, and the bench supplies |
| `measure/` | figures from the channel decks' waveforms, run by signoff after each deck |
| `tb/` | the controller bench and the reset test, in Icarus |
| `signoff/` | `tally.toml`, a configuration of kind `analog` for each drawn block with their common part in `frontend/analog.toml`, the copy of the locked limits, and `pending` |
| `crossings/` | `crossings.toml`, the corners that the ranges allow and CI does not run |
| `tests/` | tests of the measurement code, with their inputs in `cases/`, and planted faults in `faults/` |
| `doc/` | `design_review.rst`, `failures.rst` and the layout picture |
