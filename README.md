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
                       |        level shifters 3.3 V <-> 1.2 V, sequencer (1.2 V): CLK RST_N STROBE READ_REQ CLEAR -> HIT PEDESTAL
                       |        bias: PMOS beta multiplier with start-up, one output per block
```

## Results

Every figure below is the worst over the corners tt, slow_cold and fast_hot, from
`signoff run signoff/apugate.toml` on the schematic (no part of the channel is drawn yet). The offset is
the sigma over 40 fixed-seed mismatch samples at tt.

| row | limit | worst | where |
|---|---|---|---|
| INL, 0.2 to 20 pC | at most 1% FS | 0.0096% FS | slow_cold |
| delay, threshold crossing to gate open, 1 pe | at most 10 ns | 5.14 ns | slow_cold at 85 C |
| walk, 1 to 100 pe | at most 6 ns | 2.32 ns | slow_cold at 85 C |
| threshold offset sigma on IN | at most 1.5 mV | 1.00 mV | tt, 40 samples |
| input-referred noise, .noise estimate | at most 0.02 pC rms | 0.0027 pC rms | fast_hot |
| hold droop over 100 us at 85 C | at most 5 uV/us | 0.0095 uV/us | slow_cold at 85 C |
| quiescent power | at most 15 mW | 5.47 mW | tt |
| gain at typical, 2 to 10 pC | 47.5 to 52.5 mV/pC | 49.51 mV/pC | tt |
| gain at every corner | 42.5 to 57.5 mV/pC | 44.96 to 55.04 mV/pC | slow_cold, fast_hot |
| integrator phase margin | at least 60 deg | 85.1 deg | fast_hot |
| hold buffer phase margin into 15 pF | at least 60 deg | 73.7 deg | fast_hot |
| bias start-up | at most 20 us | 0.81 us | slow_cold |

The model, the sequencer's own bench, reset test and flow, and the drawn core are not built yet. Their
rows, and every other open item, are listed in signoff/pending, which CI prints after the sign-off run.

## Building and testing

```
make          # netlists from xschem, the sequencer for ngspice, and a typical run on 1, 10 and 100 pe
make test     # what CI runs: the measurement tests, then signoff run on each configuration in signoff/
```

`make` prints the held values of the three events and writes build/demo/waveforms.png.

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, xschem, Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT. `signoff run signoff/apugate.toml`
runs every bench at the three corners and judges each figure against the specification. Its last line
is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics and their symbols |
| spice/ | the channel above the leaf cells |
| rtl/ | the sequencer and its wrapper for ngspice's d_cosim |
| benches/ | ngspice benches, the board and PMT model, and the measurement script |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | tests of the measurement script and the sequencer, cases and planted faults |
| doc/ | datasheet, design review and failure notes |
