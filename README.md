# Apugate

Apugate is a self-gated charge-integrating readout channel for photomultiplier arrays, in IHP SG13G2.
An anode pulse of 0.2 to 20 pC opens the channel's own integration gate, half of its charge is integrated
onto a 10 pF feedback capacitor, and the result is held on 3 pF for the readout ADC when the experiment's
strobe arrives while the gate is open. The analog path uses sg13_hv devices on 3.0 to 3.6 V, and a small
sequencer in sg13g2_stdcell logic at 1.2 V handles strobe coincidence, the hit flag, the pedestal request
and re-arming.

The comparator's differentiated edge sets the gate directly, and the monostable's timing only ends it.
Before the gate opens the integrator is a unity-gain follower, so its summing node never steps and the
charge lost before the gate opens stays small and proportional to the pulse.

```
 board                 | chip
 PMT --+-- 100n -------+-- IN --+-- R1 20k -- VCM (1.2 V)
       |               |        +-- R2 20k -- SUM --[integrator, Cf 10p, reset switch]-- INT --[hold 3p + buffer]-- OUT
      10p   1M         |        +-- comparator (-), VTH (+) --> CMP --> monostable --> GATE, RESET_N
                       |        gate reference: RMONO held at VDD/3, its current sent to the monostable as IDIS
                       |        level shifters 3.3 V <-> 1.2 V, sequencer (1.2 V): CLK RST_N STROBE READ_REQ CLEAR -> HIT PEDESTAL GATE_FAULT
                       |        bias: PMOS beta multiplier with start-up, one output per block
```

## Results

Every figure below is the worst over the corners tt, slow_cold and fast_hot, from
`signoff run signoff/apugate.toml` in CI on a clean clone. The comparator, the monostable and the gate
reference are drawn, and every channel bench simulates them as extracted (wiring capacitance, from
Magic), with the other blocks as schematics. The offset is the sigma over 40 fixed-seed mismatch samples
at tt, on the comparator's schematic as the specification asks.

| row | limit | worst | where | netlist |
|---|---|---|---|---|
| INL, 0.2 to 20 pC | at most 1% FS | 0.0118% FS | fast_hot | extracted core |
| delay, threshold crossing to gate open, 1 pe | at most 10 ns | 4.84 ns | slow_cold at 85 C | extracted core |
| walk after the threshold crossing, 1 to 100 pe | at most 6 ns | 2.12 ns | slow_cold at 85 C | extracted core |
| threshold offset sigma on IN | at most 1.5 mV | 0.71 to 0.92 mV over two draws of 40 samples | tt | schematic comparator |
| input-referred noise, .noise estimate | at most 0.02 pC rms | 0.0029 pC rms | fast_hot | extracted core |
| hold droop over 100 us at 85 C | at most 5 uV/us | 0.0096 uV/us | fast_hot at 85 C | extracted core |
| quiescent power | at most 15 mW | 5.56 mW | tt | extracted core |
| gain at typical, 2 to 10 pC | 47.5 to 52.5 mV/pC | 49.41 mV/pC | tt | extracted core |
| gain at every corner | 42.5 to 57.5 mV/pC | 44.87 to 54.96 mV/pC | slow_cold, fast_hot | extracted core |
| integrator phase margin | at least 60 deg | 84.5 deg | fast_hot | schematic |
| hold buffer phase margin into 15 pF | at least 60 deg | 73.7 deg | fast_hot | schematic |
| RMONO regulator phase margin, in the gate reference (row monostable_pm) | at least 60 deg | 71.2 deg | fast_hot | schematic |
| bias start-up | at most 20 us | 0.93 us | slow_cold | schematic |
| core delay, drawn core alone (signoff/core.toml) | at most 10 ns | 4.86 ns | slow_cold at 85 C | extracted core |
| model's charge gain against the transistors | at most 1% | 0.044% | fast_hot | model |
| sequencer bench failures | 0 | 0 | | model and RTL |
| outputs unknown after reset | 0 | 0 | | RTL |
| worst slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.269 ns and 0.113 ns | | routed sequencer |
| routing and antenna violations | 0 | 0 | | routed sequencer |

The offset read 0.92 mV on these seeds before the bias gained its output for the gate reference. Its two
new devices move which draw falls on which device, and with the old bias the same seeds gave 0.917 mV
again (doc/datasheet.rst, Results).

The project's own rows (strobe latency, gate length, integrator ramp, the result after a large event,
OUT settled when HIT rises, pile-up after a large event, hits at the end of the monostable's hold-off,
power-up from zero supplies, the sequencer's second hit and pedestal, the gate's end with RMONO open,
and the model's and the .ac gain at typical) are met at every corner too, and are listed with their
figures in doc/datasheet.rst.

The drawn cells are signed off by `signoff run signoff/core.toml` (comparator, monostable and gate
reference): zero DRC errors in the kit's deck, an LVS match, and the delay from threshold crossing to
gate open of the extracted comparator and monostable. `signoff run signoff/gate_reference.toml` judges
the gate reference alone, the spread of its three outputs (0.24% sigma over 20 samples, at most 0.5%).
`signoff run signoff/pedestal.toml` runs the pedestal trigger at ff with the supply at 3.6 V, at -20 C
and with wcs passives, where the monostable's hold-off is longest, over 12 mismatch samples. Every
sample opens the pedestal's gate, and READ_TRIG comes at least 400 ns after the hold-off has ended (at
least 100 ns).

| cell | width x height | area | script |
|---|---|---|---|
| comparator | 61.4 x 44.4 um | 2723 um2 | layout/comparator.tcl |
| monostable | 73.3 x 132.4 um | 9701 um2 | layout/monostable.tcl |
| gate_reference | 100.1 x 62.9 um | 6295 um2 | layout/gate_reference.tcl |

## Three-channel tile

spice/tile.spice tiles three channels on one gate resistor. One gate reference, fed from channel A's
bias, holds RMONO and sends each monostable its own discharge current, and the three sequencers share
the logic inputs and one busy line, so that a strobe is taken only while no channel waits for CLEAR. A
sequencer refuses a strobe on a gate open for 100 cycles or more and raises GATE_FAULT, which covers an
open RMONO. Its rows are our own, from the same clean-clone run (schematic blocks with the drawn cells
extracted):

| row | limit | figure | where |
|---|---|---|---|
| gates opened on a silent channel beside 20 pC | at most 0 | 0 | tt, fast_hot |
| neighbour's held 2 pC beside 20 pC, less alone | -1 to 1 mV | -0.072 mV | fast_hot |
| neighbours' events taken in both runs | at least 2 | 2 | tt, fast_hot |
| A's gate less the mean of three, sigma of 20 | at most 1% | 0.55% | tt |
| power of the worst channel, its sequencer included | at most 15 mW | 5.70 mW | tt |
| power of the tile | at most 45 mW | 16.83 mW | tt |
| gate's end with RMONO open | at most 250 us | 200 us | slow_cold |

No crosstalk run at slow_cold has finished, so those rows stand at tt and fast_hot and the corner is
listed in signoff/pending.

The timed real-number model (model/apugate_channel.sv) takes its parameters from block runs at each
corner and agrees with the transistors' charge gain within 0.05%. The sequencer is routed by the
kit's stock OpenROAD flow with no violation and positive slack at both corners, and the channel's
bridges to it take their delays and edges from the routed design. The open items, none of them a
missed row, are listed in signoff/pending, which CI prints after the sign-off runs.

The clean-clone CI run of the present design took 45.4 minutes of wall time and 222.4 CPU-minutes on
eight cores, more than twice CI's budget of 100. The tile's crosstalk bench ran for about 39 minutes of
it, the sum of its two runs' wall times. The design before the hold-off's new sink had taken 147.2 and
178.6 CPU-minutes in two earlier runs on this machine, and the new sink did not slow the benches. The
benches whose rows do not judge the logic set the logic nets themselves at the edges of the routed
sequencer, and the others keep the RTL under d_cosim (doc/datasheet.rst, Benches).

## Building and testing

```
make            # netlists from xschem, the sequencer for ngspice, the drawn cells, and a typical run
make test       # what CI runs: the measurement tests, then signoff run on each configuration in signoff/
make crossings  # each block's shortest bench at the crossings of the ranges, outside CI
make records    # the model's transfer curve and walk, and the datasheet's plots, outside CI
make edges      # the sequencer through the flow, and the bridges and driven benches' edges from its result
```

`make` prints the held values of the three events, simulated with the extracted comparator and
monostable, and writes build/demo/waveforms.png. `make layout`
runs each cell's Magic script and writes build/layout/CELL.gds, with the EXTBlock layer that Magic leaves
off rppd added by layout/add_extblock.py, and build/layout/layout.png (doc/layout.png is a copy).

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, xschem, Icarus Verilog, Magic, KLayout's Python module ($PYTHON_EXE), OpenROAD with Yosys and
OpenROAD-flow-scripts under FLOW_HOME, and the IHP SG13G2 kit under PDK_ROOT. `signoff run signoff/apugate.toml` runs every bench at the three corners and judges each
figure against the specification, and `signoff run signoff/core.toml` judges the drawn core. Its last line
is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, which CI prints.

The tests and the benches' scripts need pytest and matplotlib. .ci/run installs them into a virtual
environment under build/venv and puts it first on PATH, so it also runs where Debian's python3, which
refuses a system-wide pip install, comes first.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics and their symbols |
| spice/ | the channel and the three-channel tile above the leaf cells, and the files that flow/edges.py writes |
| rtl/ | the sequencer, the tile's three sequencers, and their wrappers for ngspice's d_cosim |
| model/ | the channel's real-number model, its block decks and bench, and the records' plots |
| flow/ | the sequencer's stock OpenROAD flow, its timing bench and the bridges' generator |
| benches/ | ngspice benches, the board and PMT model, and the measurement script |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| layout/ | one Magic script per drawn cell, the GDS fix-up and the layout picture |
| tests/ | the sequencer's bench and reset test, tests of the scripts, cases and planted faults |
| doc/ | datasheet, design review, runs at the crossings, failure notes and plots |
