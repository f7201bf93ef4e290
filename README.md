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

## Results

The figures below are from the schematic (every analog block as
transistors, the clock controller as its synthesised netlist of kit cells
in a gate-level co-simulation), at the typical corner. Each was printed by
`signoff sim signoff/bakquad.toml BENCH --corner tt` with the bench named in
the table, with CA at 127 units before it moved to the 128 units that the
balance testbench found. `signoff run` in CI prints every figure again at
every corner, and the rows not met yet are listed in `signoff/pending`.

| Figure | Speed 1 (5.12 MHz) | Speed 0 (1.28 MHz) | Limit | Bench |
|--------|--------------------|--------------------|-------|-------|
| Notch depth, tone at the notch | 48.4 dB | 52.1 dB | 35 dB or more | notch |
| Notch depth, step fit | 45.2 dB | 36.8 dB | 35 dB or more | notch |
| Notch frequency error against fclk/75.3 | -0.37 % | -0.46 % | ±1.5 % | notch |
| DC gain | -1.0006 | -1.0011 | -1 | notch |
| Supply current | 0.428 mA | 0.123 mA | 0.7 mA, 0.2 mA | supply |
| Bias start-up after the worst ramp | 0.47 us | 0.66 us | 2 us | startup |
| Output offset, one mismatch sample | 19.9 mV | not run | 3 mV, \|mean\| + 3 sigma | model |
| CPU time of the notch bench | 928 s | 955 s | about 360 s aimed | notch |

The balance testbench (bench `balance`, speed 1) finds the null of output
offset per volt of OTA1 offset at 127.7 units of CA, 0.3 % below the 128.2
units derived from charge conservation with the estimated strays, and reads
0.099 mV per mV at 127 units.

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
generated stability deck) and `make signoff`. `make model`, `make datasheet`
and `make layout` are not built yet and fail with a message.

## Contents

| Folder | Contents |
|--------|----------|
| circuits | hand-written SPICE, one block a file |
| rtl, tb | clock controller RTL and its Icarus testbenches |
| benches | ngspice decks and the command benches |
| bakquad | transfer function, charge balance and measurement code |
| scripts | synthesis, netlist conversion and generated decks |
| tables | device and switch tables |
| signoff | sign-off configuration, locked limits and open items |
| doc | design notes, review table, integrator note, device tables |
| tests | pytest tests, planted faults |
