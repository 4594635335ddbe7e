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

The figures below come from the clean-clone `.ci/run` of commit 2f8a9f7 on 2026-12-24 (see
CI below), which ran the sign-off benches at every corner and mismatch sample, with
pulse_core extracted from its layout and the other blocks as schematics with wire loads; the
single-corner runs of 2026-12-24 (`signoff sim signoff/agrip.toml BENCH --corner CORNER`) on
the same circuits gave the same figures. The codes are searched at each corner's process,
1.2 V and 27 C, then held: one search for each process and mismatch sample, whose record
every bench of that die reads (`held_codes` in `agrip/trim.py`). Each pulse figure counts
both bursts of the bench. The rows that are not met, and the rows that could not be measured
at slow_cold, are listed with their reasons in `signoff/pending`, and `doc/datasheet.rst`
gives each block's figures.

| Row | Limit | typ | Other corners | Status |
|---|---|---|---|---|
| Bursts per rising edge | 1 | 1 | 1 at slow_hot, fast_cold and fast_hot | met where measured |
| Peak-to-peak output | at least 0.2 V | 0.338 to 0.342 V | 0.209 V at slow_hot to 0.353 V at fast_cold | met where measured |
| Spectral peak | 6.5 to 10 GHz | 8.00 to 8.13 GHz | 7.58 GHz at slow_hot to 9.38 GHz at fast_hot | met where measured |
| Rejection in 4.9 to 5.9 GHz | at least 10 dB | 22.5 dB least | 16.0 dB at slow_hot | met where measured |
| Envelope above 10% | at most 1.2 ns | 1.10 to 1.12 ns | 1.214 ns at fast_cold | open |
| Supply energy per pulse | at most 20 pJ | 21.77 pJ | typ only | open |
| vring after the rail trim (project) | within 1.6% of 1.00 V | 1.27% | 0.68% at the fast corners, 0.31% at slow_hot | met where measured |
| Largest voltage across a thin-oxide output device (project) | at most 1.65 V | 1.67 V | 1.81 V at fast_cold, 1.35 V at slow_hot | open |
| vpp within the gate (project) | at least 0.8 of the burst | 0.99 | 0.98 at slow_hot | met where measured |
| Second spectral lobe (project) | at least 10 dB under the peak | 18.8 dB | 7.6 dB at fast_hot, 8.8 dB at fast_cold | open |
| Bursts out of the rows after power-up (project) | none | none | 5 at fast_cold (envelope 1.21 ns) | open |
| 20 MHz line of each burst, 3.1 to 10.6 GHz (project, transistors) | at most -41.3 dBm/MHz | -42.21 and -41.87 dBm/MHz | -40.47 at fast_cold, -48.33 at slow_hot; -40.60 at tt, 1.32 V, -40 C outside CI | open |
| 20 MHz train, 3.1 to 10.6 GHz (model) | at most -41.3 dBm/MHz | -42.30 dBm/MHz | -40.90 at fast_cold, -48.59 at slow_hot | open |
| Model's line of the second burst against the transistors' (project) | within 0.5 dB | -0.29 dB | -0.52 dB at slow_hot, -0.01 dB at fast_cold | open |
| ring_supply train level (project) | at most 0.4% | 0.74% | 0.23% at fast_cold to 1.86% at fast_hot | open |
| ring_supply droop in one burst (project) | at most 1% | 1.49% | 1.12% at slow_cold to 1.62% at fast_hot | open |
| ring_supply phase margin, idle and 80 uA | at least 45 degrees | 59.0 and 49.7 | 54.7 (slow_cold, idle) least | met at the five corners; 80 uA misses at three crossings |
| ring_supply quiescent current | at most 20 uA | | 20.23 uA at fast_hot | open |
| ring_supply start-up | at most 20 us | 4.79 us | 7.49 us at slow_hot | met |
| ready before vring has settled (project) | never | never | never | met |
| Phase intervals of the drawn ring (project) | within 2% | 0.46% | typ only | met |
| Drain fundamental under its third harmonic (project) | at least 20 dB | 60.9 dB | typ only | met |

At slow_cold the whole circuit's operating point does not converge on the drawn core (see
the design failures), so the pulse, model, startup and glitch benches give no figures there.
The largest vpp over the smallest is 1.69 (0.353 V at fast_cold over 0.209 V at slow_hot)
against the plan's 1.5. The core's area is 21558 um2, from signoff's lvs figure.
Over the eight mismatch samples at typ vpp was 0.306 to 0.355 V, the peak 7.84 to 8.36 GHz,
the start-up 185 to 198 ps and the rail 0.37 to 1.55% from 1.00 V, within their rows. Sample 4
holds frequency code 4 and its burst lasts 1.29 to 1.33 ns, and the output stress ranges 1.63
to 1.70 V over the samples; neither row is judged over samples, and both stand in
`signoff/pending`. The stretch rows gate nothing: the jitter estimate is 1.15 to 1.62 ps
against 3 ps, and vpp misses 0.3 V at slow_hot and fast_hot.

![Trimmed burst at typ](doc/pulse_typ.png)

The plot is the second burst at typ and its energy spectral density, drawn by
`benches/plot_pulse.py` (the plot step of `make pulse`) from the pulse bench's `final.txt` of
the single-corner run at typ above; `doc/pulse_fast_cold.png` is the same at fast_cold. The
burst grows while the gate is high and ends within about 0.4 ns of the gate's fall, as the
switches open through their resistor. At fast_cold the spectrum has a second lobe near
7.2 GHz, 8.8 dB under the 8.8 GHz peak.

`results/crossings.md` comes from `make crossings` on 2026-12-24, on this design. It holds
each burst's 20 MHz line to the mask row besides the specification's burst rows (count, vpp,
peak, rejection and duration). sf and fs meet them all, tt misses the mask at 1.32 V and
-40 C (-40.60 dBm/MHz), ss meets them at 125 C and did not run at -40 C (the operating point,
as at slow_cold), and ff misses the duration row at three of its four crossings, up to
1.31 ns at 1.08 V and -40 C, and the mask at 1.32 V and -40 C (-40.47 dBm/MHz). `results/train.md` comes from `make train` on 2026-12-24: over 20 bursts
at 20 MHz the peak moves by -2.24 to +4.09% from the second burst's at slow_hot, the widest,
more than the 1% that the plan gives a train, vring dips by up to 3.41% within a burst
(fast_hot), and slow_cold did not run. `doc/train_mask.png` is drawn from the single-corner
model bench runs of 2026-12-24 at typ, slow_hot, fast_cold and fast_hot. The other files in
`results/` and the plots `doc/frequency_temperature.png` and `doc/trim_spectra.png` come from
the runs of revision 2 (commit c7510cf) and were not redrawn: the temperature plot needs
every ss point, and `make crossings_blocks`, `make spectra`, `make recorded` and `make
ring_vring` were not run on this revision.

### Model

`agrip/model.py` is a model of errors and noise, one function for each relation with its
equation beside it, and `benches/model.py` is its bench. At each corner the bench simulates
the blocks on the extracted core (glitch_gen, pulse_core and the filter on a fixed vring at
the trim point, at the corner's supply and at the corner, the drain's load from a current
into the idle core, ring_supply alone with one burst's charge and with a train of them, each
of the seven bank elements, one rsil and one ring stage for .noise). It plays the buffer's
own current on the rail as it droops through each burst, slower and weaker as the rail falls,
and builds the average spectrum of a long 20 MHz train with the jitter estimate. It then runs
the trim search and one two-burst run of the whole circuit at the corner for the reference,
and sets its line of the second burst beside the transistors'. The bank is modelled as seven
elements switched in code order, so the stage delay at code k is the delay at code 0 plus
the drive resistance times the first k elements' capacitance. In the single-corner model
bench runs of 2026-12-24 the model's peak was within 0.13% (typ), 1.72% (slow_hot), 0.34%
(fast_cold) and 0.11% (fast_hot) of the transistors, its second burst's line within 0.29,
0.52, 0.01 and 0.03 dB of theirs, and its train line in 3.1 to 10.6 GHz was -42.30 dBm/MHz
at typ, -48.59 at slow_hot, -40.90 at fast_cold (0.4 dB over the mask) and -44.46 at fast_hot.

The planted fault `filter_zero_in_gps_band` adds a transmission-zero branch across the
coupling capacitor whose series resonance lands at 1.5 GHz. It keeps the filter free of DC,
and the model's 0.96 to 1.61 GHz line must then rise over the mask.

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
code 3, with a 4 ns gate, and reads the settled burst. Its figures, from `signoff run
signoff/pulse_core.toml` in `make check` on 2026-12-23:

| Node | Capacitance to vss | Total capacitance | Interval to the next node's rising edge |
|---|---|---|---|
| n1 | 16.23 fF | 54.18 fF | 109.0 ps (to n3) |
| n2 | 16.29 fF | 55.09 fF | 108.6 ps (to n1) |
| n3 | 18.15 fF | 54.37 fF | 108.5 ps (to n2) |

The intervals lie within 0.46% of each other (3.066 GHz ring), and the drain's component at
the ring frequency is 60.9 dB under its third harmonic. With the first, narrower stages the
same deck gave 2.449 GHz on the drawn core against 2.883 GHz on the schematic, because the
drawn wiring adds about 50 fF to each node, which is why the stages were widened by half.

## Ports

| Port | Direction | Function |
|---|---|---|
| trig | input | trigger, through 50 ohm with 50 ps edges; a burst follows each rising edge |
| wtrim0 to wtrim2 | input | gate width code, 0 is the shortest; eight codes 8 to 13% apart (pulse bench searches at 1.2 V and 27 C) |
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
| `agrip/trim.py`, `agrip/measure.py` | the trim search on the whole circuit, its records in `build/trim_records`, and the waveform measures |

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
| `make crossings` | runs the held codes at the crossings of supply and temperature, and sf and fs at 1.2 V and 27 C, into `results/crossings.md` |
| `make recorded` | runs the pulse bench with held codes into `results/held_codes.md` |
| `make spectra` | runs the pulse at every frequency code at the three trim points into `results/trim_spectra.md` and `doc/trim_spectra.png` |
| `make crossings_blocks` | runs each block's bench at the supply and passive crossings into `results/crossings_blocks.md` |
| `make train` | runs 20 bursts of a 20 MHz train at the five corners into `results/train.md` (outside CI) |
| `make datasheet_plots` | draws `doc/frequency_temperature.png` from `make crossings` and `doc/train_mask.png` from the last `make check` |

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the list of open items, `signoff/pending`,
which `make check` prints first. While you design, run one bench at one corner, for example
`signoff sim signoff/agrip.toml pulse --corner typ --samples 0`.

CI runs `.ci/run`, which installs what it needs, calls `make check` and prints its own run
time as its last line. On 2026-12-24 `.ci/run` on a clean clone of commit 2f8a9f7 with an
empty HOME took 7485 s on 8 cores, against the plan's 30 minutes, and both configurations
ended with SIGNOFF OPEN: 4568 s for the agrip rows, 2866 s for its planted faults and
1072 s for the core's rows, which run beside the agrip rows. The same suite on commit 557fc70 had taken 4126 s, and
a glitch run alone afterwards took over three times what the design failures record, which
points to a slower machine; `signoff/pending` (ci_time) gives the figures. The benches of one die
hold the codes of one trim search (see Results). The filter fault's model bench runs at five
corners on the quarter of the cores that the sign-off command gives each of the four faults.
That fault and the glitch fault stand in `signoff/pending`, since their rows are not measured
at slow_cold without the fault either. The earlier run of commit b0f9b25, in which every
bench searched its own codes, did not finish within CI's 7200 s.
