# Agrip

Agrip is an impulse-radio pulse generator for the 6.5 to 10 GHz band in IHP SG13G2, made
for the radar sensor of an automotive chip. Each rising edge of the trigger becomes one
burst of about a nanosecond on a 50 ohm pad. A glitch generator turns the edge into a gate
pulse, which closes the footers of a three-stage ring oscillator with an rsil feedback
resistor across each stage. The ring runs near 2.7 GHz from its own regulated rail, vring,
which a 3-bit code sets to 1.00 V on every process, and starts from a held pattern, so every
node makes its first full transition within three stage delays. Each of the ring's three
phases is squared by two inverters and drives one of three cascoded common-source devices
on a shared drain. The first and second harmonics of the
ring cancel there, and the drain current carries three times the ring frequency into a
coupled-resonator LC bandpass filter. One supply of 1.08 to 1.32 V feeds every block from
-40 to 125 C, and the gate is held low after power-up until ring_supply reports its rail
ready.

```
        rtrim2:0 --[ring_supply]-- vring --> glitch_gen's chain, ring_osc, the squarers and the switch driver
                         |
             +-- ready --+
             v
trig --[glitch_gen]-- gate --+--> footers --[ring_osc]-- n1 n2 n3 --> [out_buffer: 3 x square + cascoded CS]-- drain --[shaping_filter]-- rfout
       wtrim2:0              |        ftrim2:0, decoded               switches: gate AND delayed gate        |   50 ohm || 100 fF
                             |<------------------------------ pulse_core (drawn) --------------------------->|
```

## Results

The figures below come from `signoff run signoff/agrip.toml` and `signoff run
signoff/pulse_core.toml` in `.ci/run` on a clean clone of commit c7510cf on 2026-12-23,
whose circuits, benches and configurations are those of this revision (ring_supply with its
sink, the filter with a 0.17 pF coupling capacitor), and `make check` before it gave the same
values, with pulse_core
extracted from its layout and the other blocks as schematics with wire loads. The
codes are searched at each corner's process, 1.2 V and 27 C, then held. Each pulse figure
counts both bursts of the bench. The two train rows are figures of the model, built from
block simulations at each corner, and the model's agreement is its peak against a trimmed
transistor run of the whole circuit at the same corner. Rows that are not met are listed
with their reasons in `signoff/pending`. `doc/datasheet.rst` gives the same figures with
minimum, typical and maximum, and each block's own figures.

| Row | Limit | typ | Worst corner | Status |
|---|---|---|---|---|
| Bursts per rising edge | 1 | 1 | 1 at every corner | met |
| Peak-to-peak output | at least 0.2 V | 0.259 to 0.263 V | 0.184 V at fast_cold, 0.183 V at fast_hot | open |
| Spectral peak | 6.5 to 10 GHz | 8.03 to 8.19 GHz | 7.05 GHz at slow_cold to 8.93 GHz at fast_hot | met |
| Rejection in 4.9 to 5.9 GHz | at least 10 dB | 16.2 dB least | 13.3 dB at slow_hot | met |
| Envelope above 10% | at most 1.2 ns | 1.01 to 1.02 ns | 1.06 ns at fast_cold | met |
| Supply energy per pulse | at most 20 pJ | 8.73 pJ (11.1 pJ in a 20 MHz train) | typ only | met |
| Idle supply current | at most 50 uA | | 19.2 uA at fast_hot | met |
| Ring start-up | at most 300 ps | 196 ps | 224 ps at slow_cold | met |
| Peak-to-peak, 8 mismatch samples | at least 0.2 V | 0.209 V least (sample 6) | | met |
| Spectral peak, 8 mismatch samples | 6.5 to 10 GHz | 7.58 to 8.61 GHz | | met |
| Start-up, 8 mismatch samples | at most 300 ps | 208 ps most | | met |
| Gate level at idle | at most 0.1 V | | 26 uV at fast_hot | met |
| DC current through the filter | at most 1 uA | | 6.6e-9 uA at fast_hot | met |
| vring line regulation | at most 0.25% | 0.007% | 0.092% at slow_cold | met |
| vring droop in one burst | at most 1% | 0.75% | 0.78% at fast_hot | met |
| ring_supply quiescent current | at most 20 uA | | 16.3 uA at fast_hot | met |
| ring_supply phase margin | at least 45 degrees | 56.8 | 47.3 at fast_cold | met |
| ring_supply start-up | at most 20 us | 4.97 us | 7.63 us at slow_hot | met |
| Core start-up (pulse_core alone, extracted) | at most 300 ps | 196 ps | 224 ps at slow_cold | met |
| 20 MHz train, 3.1 to 10.6 GHz (model) | at most -41.3 dBm/MHz | -46.2 dBm/MHz | -45.4 at slow_cold | met |
| 20 MHz train, 0.96 to 1.61 GHz (model) | at most -75.3 dBm/MHz | -103.9 dBm/MHz | -99.1 at slow_cold | met |
| Model peak against transistors | at most 5% | 0.62% | 0.62% at typ | met |
| RMS jitter, estimate from .noise (stretch) | at most 3 ps | 1.55 ps | 2.04 ps at fast_cold | met |

The largest vpp over the smallest over the corners is 1.64 (0.301 V in slow_cold's first
burst over 0.183 V in fast_hot's second), against the plan's 1.5. A coupling capacitor of
0.17 pF in place of the first cut's 0.13 pF raised vpp at every corner (fast_cold from
0.151 V to 0.184 V) and cost rejection (13.3 dB at slow_hot), and it was taken when the typ
mismatch samples, drawn anew, came to 0.1996 V at the old filter (see the design
failures). On an ideal 1.00 V rail
the same extracted core met every row at the five corners, with vpp from 0.208 V (slow_hot)
to 0.513 V (fast_cold), a ratio of 2.5, with the first cut's filter (scratch configuration,
described in the design failures). The open row comes from ring_supply's rail, whose level
follows the process (0.985 V at slow_hot, 0.907 V at typ and 0.848 V at fast_hot in the
ring_supply bench):
the fast process gets less gate drive and a shorter gate, and every process sits at
frequency code 0 or 1, so ff's coarse step leaves its peak away from the filter's centre.
The core's area is 3889.6 um2, from signoff's lvs figure.

`make crossings` on 2026-12-23 (pulse_core extracted, codes searched at 1.2 V and 27 C and
held, then run at 1.08 and 1.32 V and -40 and 125 C) found one burst at all twelve points,
with the held code's peak spread over both bursts 1.148 on ss, 1.164 on tt and 1.236 on ff
against the plan's budget of 1.34. Three ff points miss vpp (0.183 to 0.184 V), and every
other row is met at every point (`results/crossings.md`).

`make crossings_blocks` on 2026-12-23 ran each block's own bench (glitch, ring_supply,
filter_dc, idle and startup) at eight further points: ss at 1.32 V, ff at 1.08 V, and each
process with the opposite resistor and capacitor corners, with the pulse bench at the last
four (`results/crossings_blocks.md`). Every ring_supply, glitch, filter_dc, idle and startup
row is met at every point. An earlier run of the same day found ring_supply's start-up at
1.32 V at 20.1 to 25.1 us against the project's 20 us, because vring rose to vdd and the
pass device can only source; ring_supply now has a sink for that, and the start-up takes
3.6 to 8.5 us at the eight points (see the design failures). The bench also reads the line
regulation 12 us after each supply ramp instead of 3 us, while the rail was still settling
(0.643% on ff with wcs passives at 125 C, 0.174% once settled). With ff transistors and wcs
passives the pulse misses vpp (0.128 to 0.164 V), at -40 C also duration (1.30 ns) and
rejection (8.87 dB), and at 125 C rejection (9.13 dB), which the 0.17 pF coupling capacitor
costs there (13.5 dB with 0.13 pF). These two points are listed in `signoff/pending` and are
not mended in this revision.

### Model

`agrip/model.py` is a model of errors and noise, one function for each relation with its
equation beside it, and `benches/model.py` is its bench. At each corner the bench simulates
the blocks on the extracted core (glitch_gen, pulse_core and the filter on a fixed vring at
the trim point, at the corner's supply and at the corner, ring_supply alone, the filter's
transfer impedance, one trim unit, one rsil and one ring stage for .noise), builds the burst
from the drain current, the filter and the rail's droop and recovery, and builds the average
spectrum of a long 20 MHz train with the jitter estimate. It then runs the trim search and
one two-burst run of the whole circuit at the corner for the reference. In `make check` on
2026-12-23 the model's peak was within 0.11% to 0.62% of the transistors at the five corners,
it chose the same frequency code as the trim search everywhere, and its vpp lay 2.3% to 5.2%
under the transistors'. Its error budget splits the held code's deviation
from 8.1 GHz into process, extraction, trim step, supply, temperature, rail and filter terms
that add up to the model's own deviation (the datasheet gives the table). In a long train the
rail sits about 20 mV low at typ, because ring_supply's output resistance at low frequency is
177 to 696 ohm, so the train's spectrum peaks below the two-burst figure.

![20 MHz train against the mask](doc/train_mask.png)

The planted fault `filter_zero_in_gps_band` adds a transmission-zero branch across the
coupling capacitor whose series resonance lands at 1.5 GHz. It keeps the filter free of DC,
and the model's 0.96 to 1.61 GHz line rises to -60.8 to -68.4 dBm/MHz against -75.3.

`make spectra` ran the pulse at each of the eight frequency codes at the three trim points
(`results/trim_spectra.md`, `doc/trim_spectra.png`). Codes 0 and 1 meet the peak and
rejection rows at every process, and the trim picks one of them. Codes 3 to 6, where three
times the ring lies below the filter's passband, miss rejection or the peak at two processes
or more, and code 7 misses rejection on ff (6.0 dB).

![Trimmed burst at typ](doc/pulse_typ.png)

The plot is the second burst at typ and its energy spectral density, made by `make pulse`.
`make pulse PULSE_CORNER=fast_cold` makes the same plot at fast_cold
(`doc/pulse_fast_cold.png`), where the drain shows the buffer switches closing after the
ring has started. Both plots were drawn by `benches/plot_pulse.py` from the pulse bench's
`final.txt` of `make check` on 2026-12-23. The output keeps growing while the gate
is high, and its largest swing comes just after the gate falls, when the drain steps as the
switches open, so a shorter gate gives less vpp. At fast_cold the spectrum has a second lobe
near 9.3 GHz beside the 7.3 GHz peak.

![pulse_core layout](doc/pulse_core_layout.png)

The drawn core (`make layout_png`) is three identical tiles side by side, placed the same
way round. From the top, each tile holds its seven bank plates and node plate under one
top-plate sheet, the bank's switches and keepers, the feedback resistor in 24 straight
segments, the ring stage with its footer, transmission gate and holders, the two squarers,
the cascode, amplifier and switch, and the 80 fF source plate. The frequency decoder and the
switch timing and driver run under the tiles. Devices connect by Metal3 risers to Metal4
tracks between each pair of rows, and Metal5 carries nets from one band to another. The three
ring nodes run on Metal5 tracks of the same length, 0.2 um wide at a 2 um pitch with no
shields. Each node riser stops on its own track, and every node has as many risers from
the row below as from the row above, so n1, n2 and n3 see the same wire whichever track they
take. Each tile's node reaches its bank plates and squarers through a narrow Metal5 spine,
which crosses the other two node tracks on a TopMetal1 bridge. vring and vss reach every row
from Metal3 straps on both sides, and the rails are sized for less than 2 mV of drop under
the burst's 3.9 mA (the calculation is beside the straps in the script).

The phases bench runs the extracted core alone at typ on a fixed 1.00 V vring at frequency
code 3, with a 4 ns gate, and reads the settled burst. Its figures, from
`signoff sim signoff/pulse_core.toml phases --corner typ -j 1` on 2026-12-23:

| Node | Capacitance to vss | Total capacitance | Interval to the next node's rising edge |
|---|---|---|---|
| n1 | 16.12 fF | 49.39 fF | 136.5 ps (to n3) |
| n2 | 16.13 fF | 50.22 fF | 136.0 ps (to n1) |
| n3 | 17.98 fF | 49.49 fF | 135.8 ps (to n2) |

The intervals lie within 0.53% of each other (2.449 GHz ring), and the drain's component at
the ring frequency is 0.04 mV, 82.5 dB under its third harmonic (520 mV). The same deck on
the schematic core gave 2.883 GHz (115.5, 115.9 and 115.5 ps), so the drawn wiring, about
50 fF on each node, slows the ring by 15% at this code. Beside vss, the largest parts of
each node's extracted capacitance go to vring (8.2 to 9.6 fF), to the other two nodes (6.0
to 8.9 fF together) and to the source of the stage that drives it (4.5 to 4.6 fF).

## Ports

| Port | Direction | Function |
|---|---|---|
| trig | input | trigger, through 50 ohm with 50 ps edges; a burst follows each rising edge |
| wtrim0 to wtrim2 | input | gate width code, 0 is the shortest; eight codes about 9% apart |
| ftrim0 to ftrim2 | input | ring frequency code, decoded to seven bank elements switched in code order; 0 is the fastest |
| rtrim0 to rtrim2 | input | vring level code on ring_supply's feedback divider, about 3% a step; 0 is the lowest |
| rfout | output | burst into 50 ohm and 100 fF of pad, sits at 0 V |
| vdd, vss | supply | 1.08 to 1.32 V |

The codes are chosen once for each process at 1.2 V and 27 C and then held, in this order.
The rail code is the one whose idle vring, read from a 100 ns transient with the trigger
held low, is nearest 1.00 V. The width code is then the one whose gate pulse is nearest
0.85 ns, and the frequency code the one whose ring, read as three times its frequency from
the ring nodes' edges while the gate is high, is nearest 8.1 GHz, the geometric middle of
the band. ring_supply's ready output is internal: it holds glitch_gen's gate low until vring
has stayed within 2% of its level for about 3 us, so a trigger soon after power-up gives no
burst.

## Cells

| File | Contents |
|---|---|
| `cells/agrip.spice` | top cell: glitch_gen, ring_supply, pulse_core and shaping_filter |
| `cells/glitch_gen.spice` | input buffer, delay chain on vring with a 3-bit width trim, level shifter, NAND with ready, tapered gate driver |
| `cells/ring_supply.spice` | reference of MOS and rsil, 3-bit level code on the divider, cascoded error amplifier, buffered PMOS pass device, sink, 454 pF of decoupling and ready, always on |
| `cells/pulse_core.spice` | ring_osc and out_buffer, the drawn core |
| `cells/ring_osc.spice` | three identical stages with rsil feedback, footers, held idle pattern, a decoder and seven switched cap_cmim elements per node |
| `cells/out_buffer.spice` | three squaring paths, each a cascoded common-source NMOS on one drain, switches that close after a delay and open through a resistor |
| `cells/shaping_filter.spice` | two coupled resonators, kept outside the drawn core |
| `layout/pulse_core.py` | the KLayout script that draws pulse_core from the kit's PCells |
| `agrip/model.py` | the model of errors and noise, one relation a function |
| `agrip/blocks.py` | the block simulations that the model and jitter benches share |
| `agrip/trim.py`, `agrip/measure.py` | the trim search on the whole circuit and the waveform measures |

## Set-up

You need ngspice 45 with OSDI, KLayout, Magic and netgen, the IHP SG13G2 kit under
`PDK_ROOT`, and `signoff`, the project's sign-off command, which this project needs and does
not contain. On a fresh Debian machine these two commands do the rest of the set-up:

```
sudo apt-get install -y make patch python3-venv
make setup
```

`make setup` builds a Python environment in `build/venv` with numpy, scipy, pytest and
matplotlib from PyPI. Each of these packages is served, so no substitute is used.

## Use

| Command | What it does |
|---|---|
| `make check` | runs the measurement tests, draws the core and runs every configuration in `signoff/` |
| `make test` | runs the measurement tests only |
| `make layout` | draws pulse_core into `build/layout/pulse_core.gds` |
| `make layout_png` | draws pulse_core and pictures it in `doc/pulse_core_layout.png` |
| `make pulse` | simulates one trimmed burst at typ and plots it to `doc/pulse_typ.png` |
| `make ring_vring` | characterises the loaded ring against vring into `results/ring_vring.md` |
| `make crossings` | runs the held codes at the crossings of supply and temperature into `results/crossings.md` |
| `make recorded` | runs the pulse bench with held codes into `results/held_codes.md` |
| `make spectra` | runs the pulse at every frequency code at the three trim points into `results/trim_spectra.md` and `doc/trim_spectra.png` |
| `make crossings_blocks` | runs each block's bench at the supply and passive crossings into `results/crossings_blocks.md` |
| `make train` | runs 20 bursts of a 20 MHz train at the five corners and sf, fs into `results/train.md` (outside CI) |
| `make datasheet_plots` | draws `doc/frequency_temperature.png` from `make crossings` and `doc/train_mask.png` from the last `make check` |

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the list of open items, `signoff/pending`,
which `make check` prints first. While you design, run one bench at one corner, for example
`signoff sim signoff/agrip.toml pulse --corner typ --samples 0`.

CI runs `.ci/run`, which installs what it needs, calls `make check` and prints its own run
time as its last line. On 2026-12-23 `.ci/run` on a clean clone of commit c7510cf with an
empty HOME took 1404 s (23 minutes) on 8 cores: 868 s for the agrip specification and 518 s
for the planted faults. Most of the faults' time is the model bench again at five corners with
the filter fault, two corners at a time, because the sign-off command gives each of the four
faults a quarter of the cores.
