# bakquad

bakquad is a switched-capacitor low-pass-notch biquad for the baseband of a
narrowband receiver, on IHP SG13G2 at 1.2 V (1.14 to 1.26 V, -20 to 85 C). It
is a Martin-Sedra two-integrator loop whose undamped integrator is the
offset-compensated continuous-feedback integrator of Maloberti and Montecchi,
so neither OTA's offset nor its 1/f noise should reach the output. The notch
is at fclk/75.3, the poles at fclk/90 with a Q of 3, and the DC gain is -1.
A pin selects 5.12 MHz with full OTA bias (notch at 68.0 kHz) or 1.28 MHz
with quarter bias (notch at 17.0 kHz). The output is valid at the falling
edge of phi2, which the cell gives out for the next stage.

```
 clk ──►┌────────┐ ck  ┌────────┐ p1 p1e p2 p2e (and complements) ──► phi2
speed ─►│ clkctl │────►│ clkgen │───────────────┬──────────────┐
rst_n ─►└────────┘     └────────┘               │              │
            │ full                              ▼              ▼
            ▼          ┌──────┐ vbp,vbn ┌──────────────┐ v1 ┌────────────┐
          (OTAs)       │ bias │────────►│ integrator   │───►│ damped     │──┬──► vout
                       └──────┘         │ OTA1 C1 C2   │    │ OTA2 D Cb  │  │
 vin ──────┬───────────────────────────►│ CP CA pair   │    │ Ce Ci      │  │
           │                            └──────────────┘    └────────────┘  │
           │                                   ▲ C1b ◄──────────────────────┤
           └───────────────── Ci (unswitched) ──────────────► damped        │
```

## Ports

The top cell (`circuits/bakquad.sp`) has the ports in the following table.

| Port | Direction | Description |
|------|-----------|-------------|
| vdd, vss | supply | 1.14 to 1.26 V |
| vin | input | signal centred on agnd, 300 mVpp full scale |
| vout | output | OTA2 output, valid at the falling edge of phi2, 1 pF load |
| phi2 | output | buffered phase 2 for the next stage's sampler, 200 fF load at most; phase 1 starts only after phi2 has fallen |
| agnd | input | analog ground, 0.35 V from a 100 ohm source |
| clk | input | master clock, 5.12 MHz, CMOS levels |
| speed | input | 1 selects 5.12 MHz and full bias, 0 selects 1.28 MHz and quarter bias, asynchronous |
| rst_n | input | active-low reset of the clock controller, asserted asynchronously; ck is held low and full bias is off while it is low |

## Results

The figures below were printed by the clean-clone CI run of 2026-12-25 on
commit 5821e3c (`.ci/run`, with `signoff run` on `signoff/bakquad.toml`,
`signoff/integrator.toml`, `signoff/damped.toml` and `signoff/bias.toml`).
The offset-compensated integrator, the damped integrator and the bias are
drawn and extracted (Magic's netlists with the fingers of each transistor
merged and the shorted dummies dropped), and the clock generator stays
its schematic: the source column says "extracted" where the three drawn
blocks' extractions are in the run. The clock controller runs as its
synthesised netlist of kit cells in a gate-level co-simulation. The
whole-filter configuration ended SIGNOFF OPEN, with integrator_balance its
one open row, and the three drawn blocks' configurations SIGNOFF PASS.
Rows not met stand with their reasons in `signoff/pending`. The datasheet
(`doc/datasheet.rst`, `make datasheet`) gives every row of the whole
filter and the integrator from the same run, with the model's curves and
the offset at other source impedances.

The filter function and the output offset at each corner and speed are
given in the following table (speed 1 is 5.12 MHz, speed 0 is 1.28 MHz).
The notch bench runs one tone below the notch and one above it, then lets
the poles ring, and the depth is the floor of a straight line through the
two tones' differences from the design (design notes, section 2.13); the
flank tones are what each tone itself reads. The depth beyond 45 dB is
uncertain by several dB. The offset is |mean| + 3 sigma over six mismatch
samples, and the read step is vout at phi2's fall less vout 1 ns before p2e
falls, the largest over the samples. The clock controller runs as a gate-level
co-simulation in these runs, so the kicks of its kit cells on full and fullb
at each master clock edge are left out of the offset.

| Corner, speed | Depth | Flank tones, low and high | Notch error | Offset mean, sigma | Offset, \|mean\| + 3 sigma | Read step, largest | Source | Bench |
|---------------|-------|---------------------------|-------------|--------------------|----------------------------|--------------------|--------|-------|
| tt, 1 | 47.0 dB | 31.3, 44.5 dB | -0.02 % | +0.75, 0.22 mV | 1.39 mV | +0.4 uV | extracted | notch, model |
| tt, 0 | 56.6 dB | 32.9, 41.6 dB | -0.15 % | +0.60, 0.18 mV | 1.13 mV | +0.3 uV | extracted | notch, model |
| slow_cold, 1 | 56.7 dB | 29.4, 50.7 dB | +0.18 % | +0.85, 0.31 mV | 1.79 mV | -0.7 uV | extracted | notch, model |
| slow_cold, 0 | 55.0 dB | 32.6, 42.5 dB | -0.12 % | +0.67, 0.16 mV | 1.14 mV | -0.4 uV | extracted | notch, model |
| fast_hot, 1 | 51.2 dB | 32.9, 41.5 dB | -0.14 % | +0.39, 0.22 mV | 1.07 mV | +1.6 uV | extracted | notch, model |
| fast_hot, 0 | 60.1 dB | 33.6, 40.1 dB | -0.19 % | -0.04, 0.23 mV | 0.72 mV | +1.5 uV | extracted | notch, model |
| Limit | 35 dB or more | | ±1.5 % (tt) | | 3 mV | ±0.1 mV (own row) | | |

The product model's figures in the same run are given in the following
table. They are from the model (`bakquad/model.py`, doc/model.rst) with its
parameters from block benches that the model bench runs at each corner with
the kit's mismatch off (the three drawn blocks extracted), beside the
transistors' mean over the six samples.

| Corner, speed | Model offset | Model less transistors, mean | Notch error, model | THD, 300 mVpp, model | Offset sigma, mismatch estimate |
|---------------|--------------|------------------------------|--------------------|----------------------|---------------------------------|
| tt, 1 | +0.58 mV | -0.17 mV | +0.00 % | -88.9 dB | 0.56 mV |
| tt, 0 | +0.49 mV | -0.11 mV | -0.06 % | -96.5 dB | 0.56 mV |
| slow_cold, 1 | +0.77 mV | -0.08 mV | +0.04 % | -92.7 dB | 0.54 mV |
| slow_cold, 0 | +0.62 mV | -0.05 mV | -0.03 % | -97.7 dB | 0.53 mV |
| fast_hot, 1 | +0.14 mV | -0.25 mV | -0.04 % | -77.5 dB | 0.60 mV |
| fast_hot, 0 | -0.21 mV | -0.17 mV | -0.09 % | -81.1 dB | 0.60 mV |
| Limit | | ±0.5 mV | ±1.5 % | -55 dB (stretch row) | |

The model's notch lies within 0.15 % of the notch bench's at every corner
and speed (design notes 1.13 and 1.15). The sigma estimate
(`bakquad/spread.py`) reads about twice the transistors' sigma;
doc/model.rst, section 4, gives what it leaves out.

The stability, start-up and block figures are given in the following
table, each as its worst over the corners and both speeds unless a corner
is named.

| Figure | Value | Limit | Source | Bench |
|--------|-------|-------|--------|-------|
| Phase margin, six held loops of both OTAs | 63.2 deg (fast_hot, speed 0) | 55 deg | schematic | stability |
| Phase margin of OTA1, drawn integrator | 58.8 deg (fast_hot, speed 0) | 55 deg | extracted | stability (integrator configuration) |
| Phase margin of OTA2, drawn damped integrator | 59.2 deg (fast_hot, speed 0) | 55 deg | extracted | stability (damped configuration) |
| OTA open-loop gain over agnd ± 0.2 V | 70.8 dB (fast_hot, speed 1) | 70 dB (own row) | schematic | ota_ac |
| Bias start-up after supply ramps of 1 us to 1 ms | 0.97 us (slow_cold, speed 0) | 2 us | extracted | startup (whole filter's and bias configurations) |
| Supply current, tt, speed 1 | 0.431 mA | 0.7 mA | extracted | supply |
| Supply current, tt, speed 0 | 0.123 mA | 0.2 mA | extracted | supply |
| Clock non-overlap, least of the three gaps | 1.93 ns | 1 ns (own rows) | schematic | clkgen |
| Lead of phi2 over p2e at their fall, clock generator alone | 0.18 ns (fast_hot) | 0 ns (own row) | schematic | clkgen |
| Plate-B releases (p2d) ahead of p2 | 0.40 ns (slow_cold, speed 1) | 0.2 ns (own row) | extracted | model |
| Output offset per volt of OTA1 offset, integrator alone, CA 133 units | -0.262 to +0.105 mV/mV | ±0.05 mV/mV (own row) | extracted | balance |
| Charge left on sn a period, integrator alone | -0.007 to +0.085 fC | ±0.1 fC (own row) | extracted | balance |
| Integrator DRC, LVS, area | 0 errors, match, 58,523 um² | | drawn | integrator configuration |
| Damped integrator DRC, LVS, area | 0 errors, match, 47,428 um² | | drawn | damped configuration |
| Bias DRC, LVS, area | 0 errors, match, 2,907 um² | | drawn | bias configuration |
| Full-scale headroom, 300 mVpp at fclk/91 and fclk/106, slow_cold and fast_hot, both outputs | 7.5 mV inside agnd ± 0.2 V (fast_hot, speed 0, vout at fclk/106); OTA gain at the peaks 71.7 dB or more | agnd ± 0.2 V, 70 dB | extracted integrator, schematic damped integrator of the first plan's units | headroom (`make headroom`, design notes 1.12; not run again here) |
| Passband output noise, an estimate (stretch row) | 918 to 1219 uV rms | 200 uV rms | schematic OTAs, extracted strays | noise (`make noise`, doc/noise.rst) |
| Clock controller bench and reset test | 0 failures, 0 unknown outputs | 0 | RTL | logic |
| Clock controller setup and hold slack, slow and fast Liberty, 5 % derate | 96.39 ns and 0.108 ns | 0 ns | routed block | flow (`make flow`, doc/clkctl.rst) |
| Clock controller routing violations | 0 | 0 | routed block | flow |

The rule script (`make rules`) finds no violation of LU.b, the
wide-metal spacing rules or the whole-via rules on the three drawn blocks. The crossings of the
corners were run once (`make crossings`) and are given in
`doc/crossings.rst`, before the clock generator's change and before the
damped integrator and the bias were drawn. The whole CI run took 16 min
42 s (by the clock) and 113.4 CPU-minutes (112.2 user, 1.2 system) on 8 cores, exit
0: the whole filter's sign-off 990 s, of which the model bench's 36 runs
took 52 to 186 CPU-s each (3,648 in all) and the notch bench's 6 runs 303
to 352 CPU-s each (1,974 in all); design notes 2.18 gives what changed
their cost.

The drawn blocks are shown below (`make layout-plot`): the
offset-compensated integrator, the damped integrator (doc/damped_layout.rst)
and the bias.

![Drawn offset-compensated integrator](doc/integrator_layout.png)

![Drawn damped integrator](doc/damped_layout.png)

![Drawn bias generator](doc/bias_layout.png)

## Use

The project needs the sign-off command `signoff`, which is installed on
the design machine together with ngspice, Yosys, Icarus Verilog, the
IHP SG13G2 PDK under `PDK_ROOT`, and OpenROAD with the OpenROAD flow
scripts under `FLOW_HOME` for the clock controller's layout. Only a run
whose last line is SIGNOFF PASS is signed off. The Python parts need
numpy and scipy, and the tests need pytest.

The whole filter at transistor level, at the typical corner:

    make typical SPEED=fast

It runs the notch bench at the chosen speed and the supply bench at both
speeds, since each supply row names its own speed, and prints the
figures of each run (depth_db, freq_error_pct and notch_hz of the notch,
idd_ma of the supply) with each row that they are judged against. It ends
with exit 0 when those rows are met. `make typical SPEED=slow` does the
same at 1.28 MHz. A run takes about 10 to 15 CPU-minutes.

The tests:

    make test

Other targets are `make tables` (device tables of the sg13_lv devices at
each corner), `make all` (the synthesised clock controller and the
generated stability decks and the drawn integrator's GDS), `make balance`
(the output offset per volt of OTA1 offset at the drawn CA, every corner and
speed), `make offset-sources` (the whole filter's offset with the mismatch off at
the specified sources, with vin driven directly and with agnd through 10
ohm, for the datasheet), `make offset-long` (the short offset run against a
400-period run of the same deck), `make notch-check` (a tone at the notch
that the notch bench reports, at tt), `make noise` (the passband output noise estimate at every corner
and speed, given in doc/noise.rst), `make headroom` (full-scale tones at
slow_cold and fast_hot, outside CI), `make crossings` (each block's shortest bench at the corner crossings,
outside CI), `make flow` (the clock controller placed and routed, with its
slack at the slow and fast corners, `doc/clkctl.rst`), `make rules` (the project's own LU.b, wide-metal spacing and
whole-via check of the three drawn blocks), `make signoff` and `make layout`, which
draws the integrator and runs `signoff run signoff/integrator.toml` on it
(DRC, LVS, extraction and the extracted stability bench), and the damped
integrator and the bias, each with its own configuration
(`signoff/damped.toml`, `signoff/bias.toml`). After the sign-off runs,
`make record` writes `doc/datasheet/signoff_record.json`
and its plots from `build/signoff`. The drawing needs gdstk and matplotlib,
and the plots need matplotlib.

The product model and the datasheet:

    make model SPEED=slow
    make datasheet

`make model` runs the model's block benches (OTA, C1 input switch, and the
integrator open loop with the damped integrator as its load) at the three
corners for one speed with the kit's mismatch off, and the model on their
figures, with no whole-filter run; it writes `build/model-SPEED/model.md`,
`model.json` and `magnitude.png` (doc/model.rst). `make datasheet` writes
`doc/datasheet.rst` and its plots from the committed sign-off record and
the model. `make fault-model` runs the block benches and the model with
and without the planted Miller fault (tests/faults/miller_halved.patch)
and writes the figures that it moves to `build/fault-model/comparison.md`.

## Contents

| Folder | Contents |
|--------|----------|
| circuits | hand-written SPICE, one block a file |
| rtl, tb | clock controller RTL and its Icarus testbenches |
| benches | ngspice decks and the command benches |
| bakquad | transfer function, charge balance and measurement code |
| scripts | synthesis, place and route, netlist conversion and generated decks |
| flow | ORFS configuration and constraints of the clock controller |
| layout | drawings of the integrator, the damped integrator and the bias from the kit's PCells, and their pictures |
| tables | device and switch tables |
| signoff | sign-off configuration, locked limits and open items |
| doc | datasheet with its sign-off record and plots, product model, design notes, review table, integrator note, clock controller layout, noise estimate, device tables, rule check, crossings |
| tests | pytest tests, planted faults |
