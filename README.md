# kitdcsynth

kitdcsynth is a fractional-N all-digital PLL on IHP SG13G2 that makes 720 to
960 MHz from a 50 MHz reference at 1.2 V, from -40 to 125 °C, as the clock
generator of a system on chip. A three-stage ring DCO is tuned by a MIM band
bank and a binary MOS fine bank. A pseudo-differential inverter-chain TDC,
sampled by sense-amplifier flip-flops on the reference edge, measures where the
DCO's rising and falling edges sit, and its output is normalised to the DCO
period measured from the spacing of those edges. A 5-bit TSPC counter counts
DCO cycles. SystemVerilog logic clocked by the retimed reference forms the phase
error, filters it and sets the DCO codes. Every analog block is a SPICE netlist
on the kit's devices.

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

<!-- results begin: make results replaces this block from a report.json -->

The figures below come from the clean-clone CI run of commit 12d70a2, each
the worst over the corners that its row names, with that corner in brackets.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| dco_low | at most 720 MHz | 699.6 MHz (fast) | extracted dco, other blocks schematic | met |
| dco_high | at least 960 MHz | 1020 MHz (slow) | extracted dco, other blocks schematic | met |
| dco_overlap | at least 25 % | 32.97 % (slow) | extracted dco, other blocks schematic | met |
| tdc_step | at most 100 ps | 72.15 ps (slow) | schematic | met |
| tdc_span | at least 835 ps | 1454 ps (fast) | schematic | met |
| tdc_dnl | at most 0.5 LSB | 0.0991 LSB (tt) | schematic | met |
| tdc_inl | at most 1 LSB | 0.1954 LSB (tt) | schematic | met |
| tdc_dnl_corners | at most 0.5 LSB | 0.0503 LSB (slow) | schematic | met |
| tdc_inl_corners | at most 1 LSB | 0.0503 LSB (slow) | schematic | met |
| lock_time | at most 20 us | 9.555 us (tt) | model | met |
| bandwidth_low | at least 1.6 MHz | 1.696 MHz (tt) | model | met |
| bandwidth_high | at most 2.4 MHz | 1.943 MHz (slow) | model | met |
| peaking | at most 1.5 dB | 0.8963 dB (slow) | model | met |
| jitter | at most 15 ps | not measured |  | pending |
| loop_lock_tt | at most 100 ppm | 7.608 ppm (tt) | model | met |
| loop_lock | at most 100 ppm | 9.4 ppm (fast) | model | met |
| spur | at most -35 dBc | -55.26 dBc (tt) | extracted dco, other blocks schematic | met |
| power | at most 25 mW | 5.468 mW (tt) | extracted dco, other blocks schematic | met |
| agreement | at most 20 % | 4.968 % (slow) | model against transistors | met |
| logic_bench | at most 0 | 0 (tt) | RTL | met |
| logic_reset | at most 0 | 0 (tt) | RTL | met |
| logic_setup | at least 0 ns | not measured |  | pending |
| logic_hold | at least 0 ns | not measured |  | pending |
| logic_route | at most 0 | not measured |  | pending |

The design's own block rows, from the same run, are listed below.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| supply_resonance | at most 600 MHz | 330.4 MHz (slow) | schematic | met |
| supply_damping | at most 10 ohm | 5.574 ohm (fast) | schematic | met |
| bias_settle | at most 1 us | 0.28 us (slow) | extracted dco, other blocks schematic | met |
| ref_hysteresis | at least 100 mV | 255.5 mV (slow) | schematic | met |
| ref_edge | at most 100 ps | 50.96 ps (slow) | schematic | met |
| out_edge | at most 100 ps | 84.84 ps (slow) | extracted dco, other blocks schematic | met |
| out_duty_low | at least 45 % | 50.49 % (fast) | extracted dco, other blocks schematic | met |
| out_duty_high | at most 55 % | 53.77 % (slow) | extracted dco, other blocks schematic | met |
| retimer_errors | at most 0 | 0 (tt) | schematic | met |
| retimer_resolve | at most 900 ps | 735 ps (slow) | schematic | met |
| retimer_mtbf | at least 10 years | 7.823e-10 years (slow) | schematic | not met |
| counter_errors | at most 0 | 0 (tt) | schematic | met |
| counter_wrap_errors | at most 0 | 0 (tt) | schematic | met |
| dco_range_margin | at least 960 MHz | 972.3 MHz (slow) | extracted dco, other blocks schematic | met |
| dco_head_margin | at least 50 mV | -280.3 mV (slow) | extracted dco, other blocks schematic | not met |
| dco_head_margin_cold | at least 50 mV | -86.8 mV (slow) | extracted dco, other blocks schematic | not met |
| logic_drift | at most 0 | 0 (tt) | RTL | met |
| model_fit | at most 0.05 | 0.0245 (slow) | model | met |
| loop_tone | at most -40 dBc | -44.56 dBc (slow) | model | met |
| dco_carry_kick | at most 0.1 | 0.0146 (slow) | extracted dco, other blocks schematic | met |
| dco_code_settle | at most 5 ns | 2.327 ns (tt) | extracted dco, other blocks schematic | met |

<!-- results end -->

The source of a figure is one of three. "Model" is the behavioural loop, whose
DCO, TDC, counter and retimer are fitted to their own benches at the corner.
"Schematic" is the SPICE netlists of the blocks with estimated wire loads
(`cw_*`). "Extracted" is a drawn block's netlist with its extracted
capacitance. The DCO is drawn (`layout/dco.py`), so every bench simulates its
extracted netlist, and the DCO and spur rows come from it, with the other
blocks as schematics. A row marked pending stands in
`signoff/pending` with its reason. A row marked not met that is not listed
there fails CI. A row marked not in this run was added after the run that the
table names.

The loop bench makes two shorter runs in place of the whole transistor loop,
which would take about 1.7 hours of CPU a corner. The settling run closes the loop
with the behavioural blocks and the logic, started with the fine code four
codes off the fitted lock code, and gives the lock and tone figures. Its lock
figure is printed only when the settled phase error lies within 1/8 cycle of
the lock point. The transistor run has every block on transistors, is held at
the fitted codes until tracking begins at reference edge 3 with a step to FCW
18.06, and runs for ten reference cycles after it. The bench fails unless that run counts right
and its first correction has the right sign and gain. It gives the power,
and its phase error is compared with a behavioural rerun from the same start
at the transistor DCO's free-running frequency for the agreement figure.
The closed-loop bench note describes the runs (Section 1) and gives their CPU
time (Section 3.2). Every loop deck feeds each supply and ground through a
bond wire and pad, with the IP's damped decoupling on chip. The whole
transistor loop runs outside CI in `make loop-long`, in two stages that
each fit a session: from four codes off to steady lock, and from the lock
code under supply ripple (closed-loop bench note, Section 3.3).

After a run of `signoff run signoff/kitdcsynth.toml`, the command below
writes its table into this file and the datasheet.

```
make results RUN="the CI run of commit 1a2b3c4"
```

It reads `build/signoff/kitdcsynth/report.json`, the configuration's rows and
the run's `spec/values.csv`, and it stops with an error on a missing or
garbled report or on a row that the report lacks.

## 2 Getting started

The project needs the sign-off command `signoff`, which is installed on the
design machine and is the project's sign-off: only a run whose last line is
`SIGNOFF PASS` is signed off. It also needs ngspice 45 with XSPICE and
d_cosim, OpenVAF, Verilator, Icarus Verilog, Yosys, Magic and KLayout (for
the DCO's checks, which `signoff` runs) and the IHP SG13G2 PDK under
`$PDK_ROOT`. `make build` installs the Python packages (numpy, scipy,
matplotlib, pytest, gdstk, klayout), compiles the Verilog-A DCO with OpenVAF,
builds the logic with Verilator for d_cosim, and draws and extracts the DCO
(`make gds`).

The first checks on a fresh machine are the two commands below.

```
make test               # builds everything, then the measurement, results and logic tests
make loop CORNER=tt     # fits the blocks, runs the settling and transistor loops, prints lock, spur and power
```

`make test` is the test command of CI (`.ci/run` calls it). In the
clean-clone CI run of commit 12d70a2 its tests took 110 s with the build in
place (573 passed). `make loop` takes about 23 to 30 minutes of CPU a corner
and `make model` about 5 to 8 minutes, and the closed-loop bench note
(Section 3.2) and the behavioural loop model note (Section 7.3) give the CPU
time of each of their runs. `.ci/run` prints the CPU time of every bench run
after each sign-off. The clean-clone CI run of commit 12d70a2, alone on the
machine, took 47.3 minutes on 8 cores and 211.4 minutes of CPU in all, of
which its bench runs took 206 minutes (199 in `kitdcsynth.toml`, faults
included, and 7 in `dco.toml`), against 60 minutes and 200. The run of commit
7b43a1c, with the same decks, took 59.9 minutes and 275.2 minutes of CPU, so
the row `ci_budget` of `signoff/pending` stays open.

The targets are listed below. `CORNER` takes `tt`, `slow` or `ss`, and `fast`
or `ff`, since `ss` and `ff` name the processes of the slow and fast corners.
Any other value stops make with an error before any work. Each target looks
up its tools (ngspice, OpenVAF, Verilator and g++, Icarus Verilog, `signoff`)
before it starts and stops with the names of those missing.

| Target | What it does | Exit status |
|---|---|---|
| `make test` | Builds, then runs the tests in `tests/` | Non-zero on a failed test. A listed miss (`xfail`) does not fail |
| `make loop CORNER=ss` | Builds, then runs the `loop` bench at the corner (fits, settling run, transistor run) and prints lock, spur and power | Non-zero while a row of the bench is missed at the corner |
| `make model CORNER=ff` | Builds, then runs the `model` bench at the corner: fits, then lock time, bandwidth and peaking from the behavioural loop | Non-zero while a row of the bench is missed at the corner |
| `make dco` | Band coverage, overlap and fine step (`dco_tuning` bench) | Non-zero while a row is missed at the corner |
| `make dco_step` | Phase kick and settling of fine-code carries (`dco_step` bench) | Non-zero while a row is missed at the corner |
| `make tdc` | TDC step, span, DNL and INL (`tdc_transfer` bench, one corner without mismatch samples, about 10 to 22 minutes of CPU) | Non-zero while a row is missed at the corner |
| `make signoff` | `signoff run` on every configuration, then prints `signoff/pending` | Non-zero on `SIGNOFF FAIL`, which a missed row not in `signoff/pending` gives. A run whose failures are all pending ends `SIGNOFF OPEN` and exits 0 |
| `make results RUN="..."` | Writes a run's results table into this file and the datasheet | Non-zero on a missing or garbled report |
| `make build` | Python packages, the OpenVAF DCO, the Verilator logic and the drawn DCO (`make gds`) | Non-zero on a failed build |
| `make gds` | Draws the DCO into `build/layout/dco.gds`, extracts it with Magic (`signoff extract`) and joins its parallel devices into `build/layout/dco_merged.spice`, the netlist that the benches simulate | Non-zero when the layout does not match the schematic |
| `make layout CORNER=ss` | Draws, checks (DRC, LVS) and extracts the DCO, then reruns the `loop` bench at the corner | Non-zero on a DRC error, an LVS mismatch or a missed row of the loop |
| `make loop-long CORNER=ss` | Builds, then runs `make loop-long-settle` and `make loop-long-ripple` at the corner in turn, outside CI (about 6.3 hours of CPU a corner, commit 906351d) | Non-zero when a stage fails |
| `make loop-long-settle CORNER=ss` | Runs the whole transistor loop from four codes off the lock code with the integral on for 250 cycles from tracking (255 reference cycles, about 3.8 hours of CPU), and prints the integral's settling, lock, the lock detector, the spur, power and the lock code `lock_fine_code` | Non-zero when the run or its reading fails |
| `make loop-long-ripple CORNER=ss` | Runs the whole transistor loop from the settle stage's lock code (or `LOCK_FINE=`) for 48 locked cycles, then 60 with 1 mV and 60 with 10 mV of 50 MHz ripple on `vdda` (173 reference cycles, about 2.5 hours of CPU), and prints lock, the spur and each ripple spur with the lock detector's level | Non-zero when no lock code is given or found, or the run or its reading fails |
| `make integer-spurs` | Runs the loop model in Icarus at FCW 18 + k LSB (k = 0, 1, 16, 64 and 256) at the tt and slow fits, 32768 cycles each, and prints the largest tone from 10 kHz and the rms phase of each, outside CI (about 2 minutes of CPU) | Non-zero when a case gives no figure |
| `make drift-fits` | Runs the drawn DCO at every band and fine codes 0, 128 and 255 at -40 and 125 C (and at -40 C 1.26 V and 125 C 1.14 V at tt) and writes the drift ratios of the logic bench's drift cases into `tb/front_end_drift.svh`, outside CI (about 2 hours of CPU, 17 minutes on seven workers; `DRIFT_JOBS=` sets the workers) | Non-zero when a run fails |
| `make sizing` | Rebuilds the gm/ID and delay tables in `sizing/` | |
| `make budget`, `make datasheet` | Not built yet, listed in `signoff/pending` | Always non-zero |

## 3 Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit for each analog block, and `pll_analog.spice`, which joins them |
| `benches/` | ngspice decks of the block benches |
| `rtl/`, `tb/` | The logic in SystemVerilog and its directed testbenches |
| `layout/` | The DCO's layout script and the merge of parallel devices of its extracted netlist |
| `model/` | The behavioural loop (Verilog-A DCO, XSPICE TDC, counter and retimer), the cosimulation and the loop bench script |
| `measure/`, `tests/` | Measurement code and its tests, with test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `sizing/` | gm/ID and delay tables from ngspice sweeps, and their generator |
| `signoff/` | The sign-off configurations (`kitdcsynth.toml` for the PLL, `dco.toml` for the drawn DCO), the locked limits and the pending list |
| `doc/` | Design notes, the review table, the datasheet, the results-table generator and the DCO plots (`dco_plots.py`, which makes `dco_layout.png` and `dco_tuning.png`) and the lock transient (`lock_plot.py`, which makes `lock_transient.png` from `make loop-long-settle`) |
