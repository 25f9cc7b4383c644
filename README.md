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

RESULTS_TABLE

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
