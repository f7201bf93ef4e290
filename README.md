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

The figures below are from the schematic (every analog block as
transistors, the clock controller as its synthesised netlist of kit cells
in a gate-level co-simulation). Each was printed by
`signoff sim signoff/bakquad.toml BENCH --corner CORNER` with the bench
named in the table. The notch and model runs had CA at 127 units, before it
moved to the 128 units that the balance testbench found. `signoff run` in
CI prints every figure again, and the rows not met yet are listed with their
reasons in `signoff/pending`.

The filter function at each corner is given in the following table (speed 1
is 5.12 MHz, speed 0 is 1.28 MHz). Depth is given from the step fit and from
a tone at the measured notch, and the row takes the lower.

| Corner, speed | Depth, step fit | Depth, tone | Notch error | DC gain | Bench |
|---------------|-----------------|-------------|-------------|---------|-------|
| tt, 1 | 45.2 dB | 48.4 dB | -0.37 % | -1.0006 | notch |
| tt, 0 | 36.8 dB | 52.1 dB | -0.46 % | -1.0011 | notch |
| slow_cold, 1 | 30.5 dB | 31.6 dB | +0.42 % | -1.0016 | notch |
| slow_cold, 0 | 34.1 dB | 45.3 dB | -0.64 % | -0.9979 | notch |
| fast_hot, 1 | 35.8 dB | 50.1 dB | -0.59 % | -0.9998 | notch |
| fast_hot, 0 | 34.6 dB | 67.6 dB | -0.86 % | -0.9987 | notch |
| Limit | 35 dB or more | 35 dB or more | ±1.5 % (tt) | -1 | |

The other figures are given in the following table.

| Figure | Value | Limit | Bench |
|--------|-------|-------|-------|
| Supply current, tt, speed 1 | 0.428 mA | 0.7 mA | supply |
| Supply current, tt, speed 0 | 0.123 mA | 0.2 mA | supply |
| Bias start-up after the worst ramp, tt | 0.47 us (speed 1), 0.66 us (speed 0) | 2 us | startup |
| Worst phase margin of the six held loops, tt | 69.1 deg (speed 1), 66.2 deg (speed 0) | 55 deg | stability |
| Worst phase margin, slow_cold | 71.7 deg (speed 1), 67.1 deg (speed 0) | 55 deg | stability |
| Worst phase margin, fast_hot | 66.8 deg (speed 1), 63.6 deg (speed 0) | 55 deg | stability |
| OTA open-loop gain, lowest over agnd ± 0.2 V, tt | 80.5 dB (speed 1), 81.1 dB (speed 0) | 70 dB (own row) | ota_ac |
| OTA open-loop gain, slow_cold | 84.5 dB (speed 1), 86.7 dB (speed 0) | 70 dB (own row) | ota_ac |
| OTA open-loop gain, fast_hot | 70.8 dB (speed 1), 71.7 dB (speed 0) | 70 dB (own row) | ota_ac |
| Output offset, tt, speed 1, one mismatch sample | 19.9 mV | 3 mV, \|mean\| + 3 sigma | model |
| CPU time of one notch bench (two transients) | 928 to 978 s | about 360 s aimed | notch |
| CPU time of one model run, tt, speed 1 | 409 s | about 360 s aimed | model |

The balance testbench (`make balance`, tt, speed 1) finds the null of output
offset per volt of OTA1 offset at 127.7 units of CA, 0.3 % below the 128.2
units derived from charge conservation with the estimated strays. It reads
0.099 mV per mV at 127 units and -0.035 mV per mV at the drawn 128 units,
interpolated.

## Use

The project needs the sign-off command `signoff`, which is installed on
the design machine together with ngspice, Yosys, Icarus Verilog and the
IHP SG13G2 PDK under `PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. The Python parts need numpy and scipy, and the
tests need pytest.

The whole filter at transistor level, at the typical corner:

    make typical SPEED=fast

The tests:

    make test

Other targets are `make tables` (device tables of the sg13_lv devices at
each corner), `make all` (the synthesised clock controller and the
generated stability decks and the drawn integrator's GDS), `make balance`
(the output offset per volt of OTA1 offset at the drawn CA, every corner and
speed), `make headroom` (full-scale tones at slow_cold, outside CI),
`make crossings` (each block's shortest bench at the corner crossings,
outside CI), `make rules` (the project's own LU.b and wide-metal spacing
check of the drawn integrator), `make signoff` and `make layout`, which
draws the integrator and runs `signoff run signoff/integrator.toml` on it
(DRC, LVS, extraction and the extracted stability bench). The drawing needs
gdstk and matplotlib. `make model` and `make datasheet` are not built yet
and fail with a message.

## Contents

| Folder | Contents |
|--------|----------|
| circuits | hand-written SPICE, one block a file |
| rtl, tb | clock controller RTL and its Icarus testbenches |
| benches | ngspice decks and the command benches |
| bakquad | transfer function, charge balance and measurement code |
| scripts | synthesis, netlist conversion and generated decks |
| layout | drawing of the integrator from the kit's PCells, and its picture |
| tables | device and switch tables |
| signoff | sign-off configuration, locked limits and open items |
| doc | design notes, review table, integrator note, device tables, rule check, crossings |
| tests | pytest tests, planted faults |
