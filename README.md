# Ciel-Tally

Ciel-Tally is a pixel-level digital integration channel for a SWIR InGaAs line-scan readout in IHP
SG13G2. The detector current discharges a 20 fF integration node from VRESET. Each time the node
falls to the trimmed threshold VTRIM, a comparator fires a one-shot of about 5 ns that resets the
node and adds one count to an 18-bit frame counter. Each count stands for one packet of 62500 e-.
A successive-approximation search calibrates the packet at every enable. It times eight packets of a
10 nA reference current against the 20 MHz clock and sets a 5-bit trim of the threshold. The
controller is synthesisable SystemVerilog and runs inside ngspice through d_cosim and Verilator.

```
              +-------------------- front end ---------------------------+
 det  ------> | input stage --int--+-- cmim + reset switch <----+          |
 iref ------> | DI, DI_ref,        |                            | rst      |
              | cascode steering   +--> comparator --cmp--> one-shot ----+-----> tick
              +--------------------------^-------------------------------+
 vreset, vref --> trim DAC --vtrim-------+      ^ trim, trim_b    ^ hold, run, cal and complements
 ibias ---------> bias --vb, vbn, vbp --> all analog blocks       |
 clk, en, pd, stop -----------------------------> controller -----+--> count[17:0], ready, trim[4:0]
```

## Results

RESULTS

## Use

Two commands set up a fresh machine of this project's kind and run the channel:

| command | what it does |
|---|---|
| `make signoff` | installs the Python packages, builds the controller library from source and runs `signoff run signoff/tally.toml` |
| `make test` | installs the Python packages, builds the controller library, runs the tests of the measurement code and the controller benches in Icarus |

The project needs the `signoff` command, which runs every bench of `signoff/tally.toml` at the
typical, slow and fast corners and judges each figure against the specification. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`. While designing, `signoff sim signoff/tally.toml BENCH --corner typ
--samples 0` runs one bench at one corner.

The machine must also carry ngspice 45, Verilator 5, Icarus Verilog 12 or newer, Yosys and the
ihp-sg13g2 kit under `$PDK_ROOT`. `.ci/run` checks for each of them and fails when one is missing.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: the six leaf blocks, `tally_frontend` and `tally_channel` |
| `rtl/` | `tally_controller.sv` and the d_cosim wrapper `tally_cosim.v` |
| `benches/` | ngspice decks of the channel and of each block, and the bench supplies |
| `measure/` | figures from the channel decks' waveforms, run by signoff after each deck |
| `tb/` | the controller bench and the reset test, in Icarus |
| `signoff/` | `tally.toml`, the copy of the locked limits, and `pending` |
| `tests/` | tests of the measurement code, `cases/` and `fixtures/` |
| `doc/` | `design_review.rst`, `failures.rst` |
