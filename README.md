# Agrip

Agrip is an impulse-radio pulse generator for the 6.5 to 10 GHz band in IHP SG13G2, made
for the radar sensor of an automotive chip. Each rising edge of the trigger becomes one
burst of under a nanosecond on a 50 ohm pad. A glitch generator turns the edge into a gate
pulse. The pulse closes the footer of a three-stage ring oscillator whose stages each carry
an rsil feedback resistor, so every node sits at its trip point as soon as the footer
conducts and the ring starts within a few cycles. Two gate delays later the same pulse
closes the source switch of a common-source buffer, which drives a coupled-resonator LC
bandpass filter. One supply of 1.08 to 1.32 V feeds every block from -40 to 125 C.

```
trig --[glitch_gen]-- gate --+--> footer --[ring_osc]-- n3 --> [out_buffer]-- drain --[shaping_filter]-- rfout
          |                  +---------------------------------> switch, two gate delays late           |
      wtrim1:0                         ftrim2:0                                                 50 ohm || 100 fF
                     |<------------------ pulse_core ------------------->|
```

## Results

Every figure below comes from `signoff run signoff/agrip.toml` (and `signoff run
signoff/pulse_core.toml` for core_startup) on 2026-12-22, on the schematics with junction
areas and estimated wire loads. No figure comes from a layout or from the model yet,
because neither is built. The trim codes are searched at each corner's process, 1.2 V and
27 C, then held. Rows that are not met are listed with their reasons in `signoff/pending`.

| Row | Limit | typ | Worst corner | Status |
|---|---|---|---|---|
| Bursts per rising edge | 1 | 1 | 0 at slow_cold | open |
| Peak-to-peak output | at least 0.2 V | 0.368 V | 0.0053 V at slow_cold | open |
| Spectral peak | 6.5 to 10 GHz | 7.65 GHz | 7.1 GHz at slow_cold | met |
| Rejection in 4.9 to 5.9 GHz | at least 10 dB | 12.1 dB | 1.5 dB at slow_hot | open |
| Envelope above 10% | at most 1.2 ns | 0.69 ns | 1.19 ns at slow_cold | met |
| Supply energy per pulse | at most 20 pJ | 6.13 pJ | typ only | met |
| Idle supply current | at most 50 uA | | 3.97 uA at fast_hot | met |
| Ring start-up | at most 300 ps | 294 ps | 1158 ps at slow_cold | open |
| Peak-to-peak, 8 mismatch samples | at least 0.2 V | 0.309 V least | | met |
| Spectral peak, 8 mismatch samples | 6.5 to 10 GHz | 7.47 GHz least | | met |
| Start-up, 8 mismatch samples | at most 300 ps | 299 ps most | | met |
| RMS jitter, estimate from .noise (stretch) | at most 3 ps | 0.35 ps | 0.70 ps at slow_hot | met |
| Peak-to-peak, stretch | at least 0.3 V | 0.368 V | 0.0053 V at slow_cold | printed |
| DC current through the filter | at most 1 uA | | 5e-9 uA | met |
| 20 MHz train, 3.1 to 10.6 GHz (model) | at most -41.3 dBm/MHz | | | not built |
| 20 MHz train, 0.96 to 1.61 GHz (model) | at most -75.3 dBm/MHz | | | not built |
| Model peak against transistors | at most 5% | | | not built |

The slow corners miss because the ring is too slow there. At the slow process it runs at
5.94 GHz at code 0 at 1.2 V and 27 C and at 4.62 GHz at slow_hot (`make ring`). The
failures met so far, with the attempts made, are in `doc/failures.rst`, and the design
review table is in `doc/design_review.rst`.

![Trimmed burst at typ](doc/pulse_typ.png)

The plot is the second burst at typ and its energy spectral density, made by `make pulse`.
`make pulse PULSE_CORNER=fast_cold` makes the same plot at fast_cold (`doc/pulse_fast_cold.png`).
There the drain starts small and grows with the ring, because the buffer switch closes
two inverter delays after the footer.

## Ports

| Port | Direction | Function |
|---|---|---|
| trig | input | trigger, through 50 ohm with 50 ps edges; a burst follows each rising edge |
| wtrim0, wtrim1 | input | gate width code, 0.35 to 0.50 ns in 0.05 ns steps at typ |
| ftrim0 to ftrim2 | input | ring frequency code, 0 is the fastest |
| rfout | output | burst into 50 ohm and 100 fF of pad, sits at 0 V |
| vdd, vss | supply | 1.08 to 1.32 V |

The width code is the widest whose gate pulse is at most 0.475 ns at 1.2 V and 27 C. The
frequency code is then the one whose output peak is nearest 8.3 GHz, the middle of the
held ring's drift window (-22.3% at slow_hot, +21.9% at fast_cold).

## Cells

| File | Contents |
|---|---|
| `cells/agrip.spice` | top cell: glitch_gen, pulse_core and shaping_filter |
| `cells/glitch_gen.spice` | input buffer, delay chain with width trim, NAND, tapered gate driver |
| `cells/pulse_core.spice` | ring_osc and out_buffer, the part to be drawn |
| `cells/ring_osc.spice` | ring with rsil feedback, footer and switched cap_cmim trim |
| `cells/out_buffer.spice` | common-source NMOS over a delayed NMOS source switch |
| `cells/shaping_filter.spice` | two coupled resonators, kept outside the drawn core |

## Set-up

You need ngspice 45 with OSDI, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the
project's sign-off command, which this project needs and does not contain. On a fresh
Debian machine these two commands do the rest of the set-up:

```
sudo apt-get install -y make patch python3-venv
make setup
```

`make setup` builds a Python environment in `build/venv` with numpy, scipy, pytest and
matplotlib from PyPI. Each of these packages is served, so no substitute is used.

## Use

| Command | What it does |
|---|---|
| `make pulse` | simulates one trimmed burst at typ and plots it to `doc/pulse_typ.png` |
| `make check` | runs the measurement tests and every configuration in `signoff/` |
| `make test` | runs the measurement tests only |
| `make ring` | characterises the ring alone at every corner into `results/ring.md` |
| `make recorded` | runs the pulse bench with held codes into `results/held_codes.md` |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the list of open items, which `make check`
prints first. While you design, run one bench at one corner, for example
`signoff sim signoff/agrip.toml pulse --corner typ --samples 0`.

CI runs `.ci/run`, which installs what it needs and calls `make check`. On 2026-12-22 a
whole run of `.ci/run` in a clean clone with an empty HOME took 7.5 minutes of wall time
and 43 CPU minutes on 8 cores.
