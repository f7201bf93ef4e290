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

The output offset and the model's figures below were printed by the model
bench in a clean-clone run of `.ci/run` on commit 9949082 (2026-12-25),
whose circuits this version keeps, with the offset-compensated integrator
drawn and extracted (Magic's netlist with the fingers of each transistor
merged) and every other block as its schematic. The clock controller runs
as its synthesised netlist of kit cells in a gate-level co-simulation. That
run was still in its planted faults when this section was written, and
three of the six samples at fast_hot, speed 1 had been read for the table
below, so its verdict and record are not in this README, and the datasheet
(`doc/datasheet.rst`) is still the one generated from the sign-off record
of commit a13afda, before the offset changes (`make record` and
`make datasheet` regenerate both from a whole sign-off run). Rows not met
stand with their reasons in `signoff/pending`.

The output offset at each corner and speed is given in the following
table (speed 1 is 5.12 MHz, speed 0 is 1.28 MHz), as |mean| + 3 sigma over
the mismatch samples, with the read step (vout at phi2's fall less vout
1 ns before p2e falls, the largest over the samples) and the product
model's figures (`bakquad/model.py`, doc/model.rst), whose parameters come
from block benches that the model bench runs at each corner with the kit's
mismatch off.

| Corner, speed | Samples | Offset mean, sigma | Offset, \|mean\| + 3 sigma | Read step, largest | Model offset | Model less transistors, mean | Notch error, model | THD, 300 mVpp, model |
|---------------|---------|--------------------|----------------------------|--------------------|--------------|------------------------------|--------------------|----------------------|
| tt, 1 | 6 | +0.30, 0.18 mV | 0.82 mV | +0.4 uV | +0.24 mV | -0.05 mV | -0.73 % | -89.0 dB |
| tt, 0 | 6 | +0.10, 0.19 mV | 0.67 mV | +0.3 uV | +0.12 mV | +0.02 mV | -0.65 % | -96.6 dB |
| slow_cold, 1 | 6 | +0.71, 0.37 mV | 1.82 mV | -1.0 uV | +0.52 mV | -0.19 mV | -0.90 % | -92.8 dB |
| slow_cold, 0 | 6 | +0.38, 0.06 mV | 0.55 mV | -0.4 uV | +0.36 mV | -0.02 mV | -0.65 % | -97.8 dB |
| fast_hot, 1 | 3 | -0.50, 0.06 mV | 0.70 mV | +1.9 uV | -0.22 mV | +0.28 mV | -0.68 % | -77.6 dB |
| fast_hot, 0 | 6 | -0.71, 0.39 mV | 1.87 mV | +1.6 uV | -0.63 mV | +0.08 mV | -0.66 % | -81.1 dB |
| Limit | 6 | | 3 mV | ±0.1 mV (own row) | | ±0.5 mV | ±1.5 % | -55 dB (stretch row) |

With the mismatch off, the same bench put the mean at -0.57 to +0.60 mV
(design notes, section 1.10), and the offset moves by +0.6 to +1.0 mV when
agnd is driven through 10 ohm in place of 100 ohm, and when vin is driven with no source impedance by +0.07 to +0.14 mV (`make
offset-sources`, design notes, section 1.10).

The notch bench now reads the notch from two tones on its flanks. In the
same clean-clone run it read a depth of 48.6 and 55.0 dB at tt (speed 1
and 0), 52.2 and 53.0 dB at slow_cold and 51.3 and 56.9 dB at fast_hot,
against 35 dB, with the notch -0.35 and -0.47 % from fclk/75.3 at tt
(limit +-1.5 %) and -0.20 to -0.50 % over the corners, in 1,371 to 1,474
CPU-s a run on that machine. The depth beyond 45 dB is uncertain by
several dB (design notes, section 2.13). The whole-filter configuration's
spec check of that run ended OPEN with 23 of 24 items passed, the one
failing being integrator_balance, which is pending.

The stability, start-up and block figures are given in the following
table, each as its worst over the corners and both speeds unless a corner
is named. They are from the clean-clone CI run of commit a13afda, except
the rows of the balance testbench and the clock generator, which were run
on the present netlist (`signoff sim signoff/bakquad.toml balance` and
`clkgen`, mismatch off).

| Figure | Value | Limit | Source | Bench |
|--------|-------|-------|--------|-------|
| Phase margin, six held loops of both OTAs | 63.4 deg (fast_hot, speed 0) | 55 deg | schematic | stability |
| Phase margin of OTA1, drawn integrator | 58.8 deg (fast_hot, speed 0) | 55 deg | extracted | stability (integrator configuration) |
| OTA open-loop gain over agnd ± 0.2 V | 70.8 dB (fast_hot, speed 1) | 70 dB (own row) | schematic | ota_ac |
| Bias start-up after the worst ramp | 0.95 us (slow_cold, speed 0) | 2 us | schematic | startup |
| Supply current, tt, speed 1 | 0.428 mA | 0.7 mA | extracted | supply |
| Supply current, tt, speed 0 | 0.123 mA | 0.2 mA | extracted | supply |
| Output offset per volt of OTA1 offset, integrator alone, CA 133 units | -0.244 to +0.105 mV/mV | ±0.05 mV/mV (own row) | extracted | balance |
| Charge left on sn a period, integrator alone | -0.007 to +0.084 fC | ±0.1 fC (own row) | extracted | balance |
| Clock non-overlap, least gap; lead of phi2 over p2e | 1.93 ns; 0.18 ns (fast_hot) | 1 ns; 0 ns (own rows) | schematic | clkgen |
| Integrator DRC, LVS, area | 0 errors, match (494 devices), 58,523 um² | | drawn | integrator configuration |
| Full-scale headroom, slow_cold, 1.14 V, vout | agnd - 0.202 V at fclk/106 (fast_hot not yet measured) | agnd ± 0.2 V | extracted | headroom (`make headroom`) |
| Passband output noise, an estimate (stretch row) | 0.92 to 1.22 mV rms (fast_hot, speed 1) | 200 uV rms | schematic OTAs, extracted strays | noise (`make noise`, doc/noise.rst) |
| Clock controller bench and reset test | 0 failures, 0 unknown outputs | 0 | RTL | logic |
| Clock controller setup and hold slack, slow and fast Liberty, 5 % derate | 96.39 ns and 0.109 ns (fast) | 0 ns | routed block | flow (`make flow`, doc/clkctl.rst) |
| Clock controller routing violations | 0 | 0 | routed block | flow |

The rule script (`make rules`) finds no violation of LU.b and the
wide-metal spacing rules on the drawn integrator. The crossings of the
corners were run once (`make crossings`) and are given in
`doc/crossings.rst`, on the clock generator before its change. In the
clean-clone run of 9949082 an offset run of the model bench took 351 to
539 CPU-s, with the states' preset run and the block benches, on a machine
whose CPU seconds read about three times those of the run of a13afda (93
to 185 CPU-s), so the CI time of that run is not yet known.

The drawn integrator is shown below (`make layout-plot`).

![Drawn offset-compensated integrator](doc/integrator_layout.png)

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
slack at the slow and fast corners, `doc/clkctl.rst`), `make rules` (the project's own LU.b and wide-metal spacing
check of the drawn integrator), `make signoff` and `make layout`, which
draws the integrator and runs `signoff run signoff/integrator.toml` on it
(DRC, LVS, extraction and the extracted stability bench). After both
sign-off runs, `make record` writes `doc/datasheet/signoff_record.json`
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
| layout | drawing of the integrator from the kit's PCells, and its picture |
| tables | device and switch tables |
| signoff | sign-off configuration, locked limits and open items |
| doc | datasheet with its sign-off record and plots, product model, design notes, review table, integrator note, clock controller layout, noise estimate, device tables, rule check, crossings |
| tests | pytest tests, planted faults |
