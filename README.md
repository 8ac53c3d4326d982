# kitdcsynth

kitdcsynth is a fractional-N all-digital PLL on IHP SG13G2 that makes 720 to
960 MHz from a 50 MHz reference at 1.2 V, from -40 to 125 °C, as the clock
generator of a system on chip. A three-stage ring DCO is tuned by a MIM band
bank and a binary MOS fine bank. A pseudo-differential inverter-chain TDC,
sampled by sense-amplifier flip-flops on the reference edge, measures where the
DCO's rising and falling edges sit, and its output is normalised to the DCO
period measured from the spacing of those edges. A 5-bit TSPC counter counts
DCO cycles. SystemVerilog logic clocked by the retimed reference forms the phase
error, filters it and sets the DCO codes. Every analog block is hand-written
SPICE on the kit's devices.

```
 fref ─► ref_buffer ─ fref_b ─┬──────────────► tdc ── q[39:0] ─────────┐
                              │                 ▲ ckv_tdc              │
                              └─► retimer ─ ckr ─────────────┐         ▼
                                    ▲ ckv_cnt                └──► pll_logic ──► lock, error
 en ─► bias ─ vbp ─► dco ─ ckv_cnt ─┴─► counter ── cnt[4:0] ─────►  (on ckr)  ◄─► registers
                      ▲  └ ckv_out ─► out_buffer ─► clk_out            │
                      └──────────────── band[4:0], fine[7:0] ──────────┘
```

## 1 Results

The table below gives each figure of the specification with the run that made
it. A row marked pending is listed with its reason in `signoff/pending`.

Every figure below comes from `signoff run signoff/kitdcsynth.toml` in
`.ci/run` on a clean clone of commit 3a2607e (2026-12-21, 00:43), worst case
over the tt, slow and fast corners unless a corner is named. "Schematic"
means the hand-written cells with estimated wire loads; no block has a drawn
layout yet.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| dco_low | at most 720 MHz | 692.1 MHz (fast) | schematic, `dco_tuning` | met on schematic |
| dco_high | at least 960 MHz | 1355.3 MHz (slow) | schematic, `dco_tuning` | met on schematic |
| dco_overlap | at least 25 % | 37.4 % (slow) | schematic, `dco_tuning` | met on schematic |
| tdc_step | at most 100 ps | 64.1 ps (slow) | schematic, `tdc_transfer` | met |
| tdc_span | at least 835 ps | 1283.9 ps (fast) | schematic, `tdc_transfer` | met |
| tdc_dnl, tdc_inl (and at corners) | 0.5 LSB, 1 LSB | not measured | | pending |
| lock_time, bandwidth, peaking | 20 us, 1.6 to 2.4 MHz, 1.5 dB | not measured | | pending |
| jitter | at most 15 ps | not measured | | pending |
| loop_lock_tt | at most 100 ppm | 1.3 ppm | settling run of `loop`, tt, with the transistor run's count and sign checked | met |
| loop_lock | at most 100 ppm | 15.3 ppm (slow); tt 1.3, fast 3.2 | settling run of `loop` | met |
| spur | at most -35 dBc | not measured | | pending |
| power | at most 25 mW | 4.76 mW | transistor run of `loop`, tt | met |
| agreement | at most 20 % | 39.7 % (slow); tt 24.2, fast 7.1 | settling and transistor runs of `loop` | pending |
| logic_bench | 0 failures | 2 | Icarus, `logic` | pending |
| logic_reset | 0 unknown outputs | 0 | Icarus, `logic` | met |
| logic_setup, logic_hold, logic_route | 0 ns, 0 ns, 0 | not measured | | pending |

The project's own block rows are listed below, from the same run.

| Row | Limit | Figure | Source |
|---|---|---|---|
| bias_settle | at most 1 us | 0.383 us (slow) | schematic, `bias_startup` |
| ref_hysteresis | at least 100 mV | 255.5 mV (slow) | schematic, `ref_buffer` |
| ref_edge | at most 100 ps | 51.0 ps (slow) | schematic, `ref_buffer` |
| out_edge | at most 100 ps | 84.8 ps (slow) | schematic, `out_buffer` |
| out_duty_low, out_duty_high | 45 to 55 % | 49.9 to 50.3 % | schematic, `out_buffer` |
| retimer_resolve | at most 900 ps | 692 ps (slow) | schematic, `retimer_resolution` |
| retimer_errors | 0 | 0 | schematic, `retimer_resolution` |
| counter_errors | 0 | 0 | schematic, `counter_check` |
| dco_carry_kick | at most 0.1 cycle | 0.029 cycle (slow) | schematic, `dco_step` |
| dco_code_settle | at most 5 ns | 2.25 ns (tt) | schematic, `dco_step` |

The loop bench runs two shorter runs in place of the whole transistor loop,
as the specification allows where that loop would take over 30 minutes a
corner: a settling run with the behavioural DCO, TDC, counter and retimer
fitted at the corner, and a run of every block on transistors from the
fitted lock code for ten reference cycles past the first tracking update.
`doc/notes/loop.rst` describes both. At every corner the transistor run
counted right (0 errors in 9 samples) and its first correction had the right
sign (+8, +7 and +9 codes at tt, slow and fast). At tt it took 1524 s of CPU
and the whole bench 2620 s, over the 25-minute budget (listed in
`signoff/pending`).

## 2 Getting started

The project needs the sign-off command `signoff`, which is installed on the
design machine and is the project's sign-off: only a run whose last line is
`SIGNOFF PASS` is signed off. It also uses ngspice 45 with XSPICE and d_cosim,
OpenVAF, Verilator, Icarus Verilog, Yosys and the IHP SG13G2 kit under
`$PDK_ROOT`. Python packages (numpy, scipy, matplotlib, pytest) are installed
by `.ci/run`.

On a fresh machine two commands do all the set-up and the first checks:

```
make loop CORNER=tt     # builds the models, prints lock, the settling run's spur and power from the closed loop
make test               # the test command: measurement and logic tests
```

The other targets are listed below.

| Target | What it does |
|---|---|
| `make build` | Compiles the Verilog-A DCO with OpenVAF and the logic with Verilator for d_cosim |
| `make loop CORNER=slow` | Fits the blocks at the corner (tt, slow or fast), runs the settling loop and the transistor loop, prints lock, the settling run's spur and power |
| `make dco` | Prints band coverage (`dco_tuning` bench) |
| `make dco_step` | Prints the phase kick and settling of fine-code carries (`dco_step` bench) |
| `make tdc` | Prints TDC step and span (`tdc_transfer` bench) |
| `make sizing` | Rebuilds the gm/ID and delay tables in `sizing/` |
| `make signoff` | Runs `signoff run` on every configuration and prints `signoff/pending` |
| `make model`, `make budget`, `make layout`, `make datasheet` | Not built yet, listed in `signoff/pending` |

## 3 Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit for each analog block, and `pll_analog.spice`, which joins them |
| `benches/` | ngspice decks of the block benches |
| `rtl/`, `tb/` | The logic in SystemVerilog and its directed testbenches |
| `model/` | The behavioural loop (Verilog-A DCO, XSPICE TDC, counter and retimer), the cosimulation and the loop bench script |
| `measure/`, `tests/` | Measurement code and its tests |
| `sizing/` | gm/ID and delay tables from ngspice sweeps, and their generator |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes, the review table and the datasheet |
