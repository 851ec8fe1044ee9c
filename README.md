# kumiko-sram

kumiko-sram is a 256-bit single-port 6T SRAM hard macro for IHP SG13G2,
organised as 16 words of 16 bits, for use as a scratchpad or register array
beside a processor core. A read drives its word line from an underdriven rail
to protect the cell's read static noise margin, and a write drives it from the
full supply. A power-down mode gates the periphery, keeps the array on VDD and
clamps every word line low, and the macro wakes in a defined number of clock
edges. It runs from one supply of 1.08 to 1.32 V over -20 to 85 C.

## Block diagram

```
                 VDD (always on)                                       VDD
                  |                                                     |
   TRIM[1:0] -> [wlrail: divider, wake boost, MIM decap]          [header: 4 pMOS segments] -> VDDP
                  |  VWLR          WRITE selects VDD                    |
                  +--[rail select]--> VWLD                              | (gated periphery)
                                       |                                |
 A[3:0] -> [input regs] -> [decoder] -> [16 x wldrv] -> WL[15:0] -> [ 16 drawn column slices:        ]
 CS, WE, D  [ctrl: phases, PCHB, WLEN, WDE, WRITE]  ^    |          [ 16 cells, precharge, senseamp, ]
 CLK ------>[ sense-enable chain -> SAE, WLCUT_N ]--+ [16 x wlclamp] [ writedrv                        ]
                                                          ^                      | OUT/OUTB x 16
 PD, RST_N -> [sequencer, always on] --CLAMP--------------+                [output latch] -> [iso] -> Q[15:0]
              HDR_N[3:0], RAIL_EN, WLS_EN, PRST_N, ISO_N, READY
```

The column slice is drawn (below, built by `layout/kumiko_column.tcl`; 2.40 um
by 70.37 um, from the bottom: sense amplifier, precharge, 16 cells with tie
rows, write driver).

![Column slice](doc/kumiko_column.png)

## Results

Every figure below is from the whole sign-off run of CI (`.ci/run` in a clean
clone of commit 7fa79da with a copy of the shared folder beside it, an empty
HOME and nothing else running, 74 minutes on 8 cores). The column
slice is drawn, and every whole-macro bench (pattern, pattern_inverse, access,
wake, leak, power, pdentry, write) and every block bench of the row (wlrise,
precharge, writedrv, header) simulates its extracted netlist with the rest of the macro on its
schematics and estimated wire, so those rows are marked as from the extracted
slice. The bitcell, offset and rail benches are on the schematic. The model rows
come from the read-failure model, judged against the model bench's own
transistor read of the extracted slices, and the sequencer rows from its RTL in
Icarus and from its gate netlist through the kit's OpenROAD flow. The table is
written by `scripts/results_table.py` from that run's
`build/signoff/kumiko/spec/values.csv`. A mean or sigma row is over 50
fixed-seed mismatch samples at its corner, a sampled row without a statistic
shows its worst sample, and the mean minus 4 sigma goals below the table take
the worst corner. The datasheet, `doc/datasheet.rst`, sets out the same figures
as a user guide.

| Row | Limit | Unit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|---|---|
| snm_mean_tt | at least 50 | mV | 297.2 |  |  |  |  | schematic |
| snm_sigma_tt | enters a goal | mV | 14.07 |  |  |  |  | schematic |
| snm_mean_ss_cold | at least 50 | mV |  | 306.5 |  |  |  | schematic |
| snm_sigma_ss_cold | enters a goal | mV |  | 14.55 |  |  |  | schematic |
| snm_mean_ff_hot | at least 50 | mV |  |  | 263.7 |  |  | schematic |
| snm_sigma_ff_hot | enters a goal | mV |  |  | 13.66 |  |  | schematic |
| snm_mean_sf_cold | at least 50 | mV |  |  |  | 307.5 |  | schematic |
| snm_sigma_sf_cold | enters a goal | mV |  |  |  | 14.5 |  | schematic |
| snm_mean_fs_hot | at least 50 | mV |  |  |  |  | 234.3 | schematic |
| snm_sigma_fs_hot | enters a goal | mV |  |  |  |  | 13.88 | schematic |
| wm_mean_tt | at least 150 | mV | 377.4 |  |  |  |  | schematic |
| wm_sigma_tt | enters a goal | mV | 19.44 |  |  |  |  | schematic |
| wm_mean_ss_cold | at least 150 | mV |  | 286 |  |  |  | schematic |
| wm_sigma_ss_cold | enters a goal | mV |  | 19.51 |  |  |  | schematic |
| wm_mean_ff_hot | at least 150 | mV |  |  | 464.9 |  |  | schematic |
| wm_sigma_ff_hot | enters a goal | mV |  |  | 20.38 |  |  | schematic |
| wm_mean_sf_cold | at least 150 | mV |  |  |  | 255.6 |  | schematic |
| wm_sigma_sf_cold | enters a goal | mV |  |  |  | 19.85 |  | schematic |
| wm_mean_fs_hot | at least 150 | mV |  |  |  |  | 384.3 | schematic |
| wm_sigma_fs_hot | enters a goal | mV |  |  |  |  | 19.08 | schematic |
| snm_1v0_mean_tt | recorded, stretch | mV | 262 |  |  |  |  | schematic |
| snm_1v0_sigma_tt | enters a goal | mV | 14.24 |  |  |  |  | schematic |
| snm_1v0_mean_ss_cold | recorded, stretch | mV |  | 286 |  |  |  | schematic |
| snm_1v0_sigma_ss_cold | enters a goal | mV |  | 14.61 |  |  |  | schematic |
| snm_1v0_mean_ff_hot | recorded, stretch | mV |  |  | 224 |  |  | schematic |
| snm_1v0_sigma_ff_hot | enters a goal | mV |  |  | 13.74 |  |  | schematic |
| snm_1v0_mean_sf_cold | recorded, stretch | mV |  |  |  | 290.3 |  | schematic |
| snm_1v0_sigma_sf_cold | enters a goal | mV |  |  |  | 14.58 |  | schematic |
| snm_1v0_mean_fs_hot | recorded, stretch | mV |  |  |  |  | 222.3 | schematic |
| snm_1v0_sigma_fs_hot | enters a goal | mV |  |  |  |  | 13.88 | schematic |
| pattern_tt | at most 0 |  | 0 |  |  |  |  | extracted slice |
| pattern | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted slice |
| read_access | at most 4 | ns | 1.732 | 2.766 | 1.266 | 2.174 | 2.224 | extracted slice |
| bitline_dv | at least 100 | mV | 313.3 | 226.1 | 376.2 | 232.8 | 303.8 | extracted slice |
| wake_up | at most 50 | ns | 36.23 | 37.28 | 35.76 | 36.65 | 36.76 | extracted slice |
| wl_rail_startup | at most 10 | mV | 1.363 | 0.3742 | 1.189 | 1.693 | 0.9216 | extracted slice |
| pd_leakage | at most 4 | uA |  |  | 1.591 |  |  | extracted slice |
| active_power | at most 0.4 | mW | 0.3714 |  |  |  |  | extracted slice |
| model_agreement | at most 10 | % | 1.964 | 2.272 | 3.026 | 3.934 | 1.044 | model, against a read of the extracted slice |
| vmin_model | at most 1, stretch | V | 1 | 1 | 1 | 1 | 1 | model, against a read of the extracted slice |
| seq_bench | at most 0 |  | 0 |  |  |  |  | sequencer RTL in Icarus |
| seq_reset | at most 0 |  | 0 |  |  |  |  | sequencer RTL in Icarus |
| seq_route | at most 0 |  | 0 |  |  |  |  | sequencer in the OpenROAD flow |
| seq_setup_slow | at least 0 | ns | 0 |  |  |  |  | sequencer in the OpenROAD flow |
| seq_hold_slow | at least 0 | ns | 0.133 |  |  |  |  | sequencer in the OpenROAD flow |
| seq_setup_fast | at least 0 | ns | 0 |  |  |  |  | sequencer in the OpenROAD flow |
| seq_hold_fast | at least 0 | ns | 0.023 |  |  |  |  | sequencer in the OpenROAD flow |
| pattern_inverse_tt | at most 0 |  | 0 |  |  |  |  | extracted slice |
| pattern_inverse | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted slice |
| pd_entry_write | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted slice |
| cell_write | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted slice |
| write_bitline | at most 100 | mV | 2.197 | 1.018 | 4.207 | 1.162 | 1.666 | extracted slice |
| write_end_order | at least 0 | ps | 407.4 | 665.4 | 281.7 | 508.2 | 526.3 | extracted slice |
| write_word_line_peak | at most 20 | mV | 0.014 | 0.005 | 0 | 0.01 | 0.012 | extracted slice |
| wake_word_line_peak | at most 30 | mV | 10.43 | 9.307 | 11.97 | 11.34 | 7.676 | extracted slice |
| bitline_low_at_sae | at least 600 | mV | 851.2 | 814.2 | 904.8 | 827.7 | 728.8 | extracted slice |
| rail_read_dip | at most 20 | mV | 5.829 | 1.981 | 11.26 | 4.855 | 4.951 | extracted slice |
| read_word_line_level | at most 10 | mV | -5.312 | 0.7719 | -11.36 | -1.191 | -5.407 | extracted slice |
| rail_startup_tt | at most 7 | mV | 6.473 |  |  |  |  | schematic |
| rail_startup_ss_cold | at most 7 | mV |  | 5.519 |  |  |  | schematic |
| rail_startup_ff_hot | at most 7 | mV |  |  | 5.384 |  |  | schematic |
| rail_startup_sf_cold | at most 7 | mV |  |  |  | 6.142 |  | schematic |
| rail_startup_fs_hot | at most 7 | mV |  |  |  |  | 6.34 | schematic |
| sense_offset_sigma_tt | at most 15 | mV | 10.77 |  |  |  |  | schematic |
| sense_offset_mean_tt | at least -5, at most 5 | mV | -2.596 |  |  |  |  | schematic |
| sense_resolve_tt | at most 200 | ps | 53.36 |  |  |  |  | schematic |
| sense_offset_sigma_ss_cold | at most 15 | mV |  | 11.05 |  |  |  | schematic |
| sense_offset_mean_ss_cold | at least -5, at most 5 | mV |  | -2.732 |  |  |  | schematic |
| sense_resolve_ss_cold | at most 200 | ps |  | 92.79 |  |  |  | schematic |
| sense_offset_sigma_ff_hot | at most 15 | mV |  |  | 10.31 |  |  | schematic |
| sense_offset_mean_ff_hot | at least -5, at most 5 | mV |  |  | -2.408 |  |  | schematic |
| sense_resolve_ff_hot | at most 200 | ps |  |  | 34.54 |  |  | schematic |
| sense_offset_sigma_sf_cold | at most 15 | mV |  |  |  | 10.96 |  | schematic |
| sense_offset_mean_sf_cold | at least -5, at most 5 | mV |  |  |  | -2.693 |  | schematic |
| sense_resolve_sf_cold | at most 200 | ps |  |  |  | 75.76 |  | schematic |
| sense_offset_sigma_fs_hot | at most 15 | mV |  |  |  |  | 10.78 | schematic |
| sense_offset_mean_fs_hot | at least -5, at most 5 | mV |  |  |  |  | -2.616 | schematic |
| sense_resolve_fs_hot | at most 200 | ps |  |  |  |  | 63.46 | schematic |
| seq_gate_setup | at least 0 | ns | 2.074 |  |  |  |  | sequencer in the OpenROAD flow |
| seq_gate_hold | at least 0 | ns | 0.023 |  |  |  |  | sequencer in the OpenROAD flow |
| word_line_rise | at most 150 | ps |  | 105.1 |  |  |  | extracted slice |
| precharge_equalise | at most 20 | mV |  | 0.022 |  |  |  | extracted slice |
| write_driver_alone | at most 100 | mV |  | 6.029 |  |  |  | extracted slice |
| header_droop | at most 50 | mV | 27.92 | 21.32 | 32.66 | 22.57 | 23.49 | extracted slice |
| header_inrush | at most 5 | mA | 1.504 | 0.9483 | 2.271 | 1.022 | 1.058 | extracted slice |
| header_off_leakage | at most 0.7 | uA |  |  | 0.5238 |  |  | extracted slice |
| model_agreement_tt | at most 10 | % | 1.964 |  |  |  |  | model, against a read of the extracted slice |

Figures from the CI run of commit 7fa79da.

| Goal | Limit | Worst corner value |
|---|---|---|
| read_snm_m4s_mv, read SNM mean minus 4 sigma at 1.08 to 1.32 V | at least 50 mV | 178.80 mV |
| write_margin_m4s_mv, write margin mean minus 4 sigma | at least 150 mV | 176.23 mV |
| read_snm_1v0_m4s_mv, the stretch goal at 1.0 V | recorded | 166.74 mV |

`signoff run signoff/kumiko.toml` ends in SIGNOFF PASS: all 66 spec items
pass, both goals hold, and each of its four planted faults fails its row;
`signoff/column.toml`, the drawn slice's own configuration, ends in SIGNOFF
PASS in the same run: zero DRC errors, an LVS match, the column read
(`column_bitline_dv`) 335.9, 249.2, 395.6, 235.5 and 344.8 mV over tt,
ss_cold, ff_hot, sf_cold and fs_hot, the worst tie distance 11.68 um (at most
20) and no wide-metal violation. The rows after `seq_hold_fast` up to the
model's tt row are the project's own: the inverse pattern, the write and
power-down entry checks, the review's bounds (`wake_word_line_peak`,
`bitline_low_at_sae`, `rail_read_dip`), the read's word line against the rail
up to SAE (`read_word_line_level`), the rail and sense amplifier alone under
mismatch, the sequencer's clock gate and the blocks of the row.

**Read-failure model.** `kumiko/model.py` integrates C_BL dV/dt =
-I_cell(V_BL, V_WL(t)) from the word line's 50% point to SAE, with the cell
current tabled from a DC sweep, V_WL(t) and the SAE delay from a run of the row
driver on the rail into the 16 drawn slices, and C_BL (28.2 to 28.3 fF) from a
known charge drawn from one extracted slice. At SAE it agrees with the model
bench's own transistor read within 1.04 to 3.93 % (`model_agreement`, at most
10). Its split at SAE is 316.3, 218.0, 389.9, 214.4 and 324.1 mV against 310.2,
213.2, 378.4, 206.3 and 320.8 mV on transistors over tt, ss_cold, ff_hot,
sf_cold and fs_hot. Early in the read it is further off, +5.3 to +9.4 % 0.1 ns
after the word line's 50% point (worst at sf_cold, where the split is 80 mV),
because it leaves out the word line's coupling into the bitline. In CI the
model bench runs at two supplies a corner, 1.0 V and the corner's own, the
supplies its printed figures need, so the minimum operating voltage
(`vmin_model`) prints 1.0 V at every corner as an upper bound: both supplies
pass everywhere. The VDD sweep (`make vdd-sweep`, recorded in
`doc/model_vdd.csv` with its command and commit) resolves it: on commit
7fa79da, 0.789 V at ss_cold and 0.712 V at sf_cold, and 0.70 V or lower, the
sweep's lowest point, at tt, ff_hot and fs_hot.
The model's spreads come from 10 mV threshold shifts scaled by the kit's
mismatch coefficients. Its read SNM sigma, 10.8 to 11.6 mV, is about 21% below
the snm bench's 50-sample sigma (13.66 to 14.55 mV), because it counts
threshold mismatch alone. Its sense offset sigma, 9.35 to 11.40 mV, is within
10% of the offset bench's (10.31 to 11.05 mV), 9.4% below at ff_hot.

**Sequencer.** The self-checking Icarus bench (`seq_tb`, every state and
transition, DRAIN, RST_N in every state and released in both clock phases, PD
in both clock phases, the clock gate in SLEEP) and the reset test
(`seq_reset`) report no failure. Through the kit's
stock OpenROAD flow the sequencer routes with no violation. Setup slack is 0.000
ns at both corners: the worst setup path runs from PD into the clock gate's hold
latch, which is open while CLK is high and borrows the time it needs (2.32 ns of
the 4.80 ns it may at the slow corner), so its slack is zero by construction.
Hold slack is 0.133 ns slow and 0.023 ns fast, and the clock gate's enable
has 2.074 ns of setup and 0.023 ns of hold slack, all under a 5% derate.

**Planted faults.** All five planted faults are caught in the same run, each
a patch that signoff applies to a copy of the project: the rail's boost trim
switching on the wrong bits fails `rail_startup_ss_cold` (16.36 to 21.39 mV
over all 50 samples, at most 7); WLS_EN raised at WAKE1 in the sequencer's RTL
fails `seq_bench` (13644 failed checks); the bitline capacitance divided among
the 16 cells in the model fails `model_agreement_tt` (299.96 %, at most 10); a
tie row left out of the drawn slice fails `column_tie_distance` (23.15 um, at
most 20); and one nMOS of the sense amplifier's latch pair drawn at 1.8 um in
place of 2 um fails `sense_offset_mean_tt` (-9.84 mV over 50 samples, within
+/-5). Two of them are slips in a circuit, and the sense amplifier's
also moves the read-failure model, which takes its sense offset from the same
schematic: at tt the model's mean sense offset (`offset_mean_model_mv`) moves
from -0.029 mV to -4.072 mV and its macro failure probability
(`log10_macro_failure`) from -51.33 to -50.00 (`signoff sim
signoff/kumiko.toml model --corner tt` on commit 3dd120f, and on a copy of it
with the patch applied; the model bench is the same at commit 7fa79da).

**Margins.** Every locked row with a nonzero limit holds with at least 10% of
its limit to spare but one (the failure counts and the sequencer's slacks are
judged against zero): active power is 0.3714 mW against 0.4 mW at tt (7.2% to
spare). Of the project's own rows, the rail alone at the first read after
wake-up, worst of 50 samples, is 6.473 mV at tt and 6.340 mV at fs_hot against
7 mV (7.5% and 9.4%). The design notes, "Rows with less than 10% to spare",
give why: the buffers, driver and kick that met `word_line_rise` cost power,
and the wake-up a cycle sooner gives the rail's boost 10 ns less. Wake-up, now
at its worst PD phase, is 37.28 ns against 50 ns at ss_cold (25%), and power-down current 1.591 uA
against 4 uA at ff_hot (60%). The access rows are judged over eight
back-to-back reads after an idle cycle.

**Open.** `signoff/pending` holds no row: every row of the specification is
built and met. Two things stay open outside it. CI takes 74 minutes on
8 cores against its aim of 30, with 557 core-minutes of runs against the
aim of 180 (below, and the design notes, "CI time"). And the rows above have
less than 10% to spare.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| CLK | input | both | Clock, rising edge, 100 MHz nominal |
| CS | input | VDDP | Access request, sampled at the rising edge |
| WE | input | VDDP | 1 writes D, 0 reads into Q |
| A[3:0] | input | VDDP | Word address |
| D[15:0] | input | VDDP | Write data |
| Q[15:0] | output | VDD | Read data, held until the next read and forced low while the periphery is isolated |
| PD | input | VDD | Power-down request, sampled at the rising edge. A change while CLK is low is seen one edge later |
| RST_N | input | VDD | Asynchronous reset of the sequencer, active low. Reset leaves the macro asleep. Hold RST_N low while VDD ramps up, because the sequencer has no power-on reset. |
| READY | output | VDD | High when an access presented at the next rising edge will be taken |
| TRIM[1:0] | input | VDD | Static underdrive step. Code 2 is the signed-off setting |
| VDD, VSS | supply | | 1.08 to 1.32 V |

The top subcircuit is `kumiko_sram` in `spice/kumiko_sram.spice`, with its
ports in the order CLK CS WE A3..A0 D15..D0 Q15..Q0 PD RST_N READY TRIM1 TRIM0
VDD VSS.

The sequencer's clock is held high wherever an edge can't change its state:
asleep with PD high, and active with PD low. The gate takes its hold term
through a latch that is open only while CLK is high, so a PD change while CLK
is low is safe and costs one cycle, of wake-up or of entry. The signed-off
wake-up is for that slower phase: the wake bench releases PD 0.5 ns after a
falling edge at every corner. While the macro sleeps with PD high, CLK stops
at the first gate in front of the latch, so a running clock adds no switching
current. RST_N clears the latch as well as the state, so a reset released in
either phase of CLK wakes in the same number of edges.

## Operation

After reset the macro is asleep. With PD low, the first rising edge turns on
the trickle header segment and the rail bleed (WAKE1), and the second turns on
the main header segments and the rail select, releases the word line clamps,
the periphery reset and the output isolation, and raises READY. The first
access is taken at the third edge.

On a read the input registers capture A, CS and WE, precharge is released, and
WLEN opens the decoder, so one word line rises from the underdriven rail
through the final decoder gate, its two buffers and a 6 um driver. A copy of
the gate, the buffers and a driver, loaded with half a row, rises beside it
and fires SAE through a tapered chain once the bitlines have split by about
230 mV at ss_cold. As the word line and the copy rise, a kick from a
gate of its own lifts a 60 fF capacitor on VWLR, which returns about the
charge that they take from the rail, so the rail holds its level through the
read. As SAE rises, WLCUT_N closes every final decoder gate, so the word line
falls a gate, two buffers and a driver later. The read strobe is taken
straight from SAE, the output latch drives Q, and precharge returns at the
falling clock edge.

On a write the rail select moves VWLD to VDD before the word line rises, and
the write driver pulls the bitline of the zero side low. SAE does not fire. A
write ends in a fixed order: the word line falls with the phase, WDE waits for
the copy word line to fall, and precharge waits for WDE. The 16 data registers
take their clock through a kit clock gate that only a write opens.

PD high at a rising edge lowers READY. An access sampled at that edge still
completes (DRAIN), and at the next edge the sequencer clamps the word lines,
resets and isolates the periphery, turns off the rail bleed, the rail select
and every header segment, and holds its own clock high.

## Build and test

The project needs the tools of this machine on PATH: ngspice, xschem, Yosys,
Icarus Verilog, the OpenROAD flow scripts (under `$FLOW_HOME`, `/opt/orfs/flow`
by default), Magic, Netgen, KLayout, and `signoff`, the sign-off command that
judges every row of the specification, with the IHP SG13G2 kit under
`$PDK_ROOT`. Python 3 with the packages in `requirements.txt` (numpy, scipy,
matplotlib, pytest, klayout) runs the read-failure model, the SNM code, the plot and
table scripts and their tests.

```
make        # netlist every view, synthesise the sequencer, draw the slice, then run the sign-off
make test   # the same views, pytest, then signoff run on each configuration
```

`signoff/kumiko.toml` (kind models) judges the macro's rows, the model and
the sequencer, and `signoff/column.toml` (kind analog) the drawn slice alone:
DRC, LVS, extraction, its read and the project's own latch-up and wide-metal
rules. The last line of each sign-off log is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason.

These targets run outside CI, and their results are committed with the run
that made them:

| Target | What it runs | Where the result goes |
|---|---|---|
| `make vdd-sweep` | the model bench at each corner, VDD 0.70 to 1.32 V | `doc/model_vdd.csv`, `doc/model_vdd.png`, `doc/model_split.png` |
| `make modes` | the mode changes on transistors | `doc/modes.rst` |
| `make plots` | the read butterfly and the wake-up waveform | `doc/butterfly.png`, `doc/wake.png` |
| `make layout-png` | the picture of the drawn slice | `doc/kumiko_column.png` |
| `make crossings`, `make review` | the crossings of the specification's ranges and the review runs | `doc/crossings.rst` |
| `make flow` | the sequencer through the kit's OpenROAD flow, as `seq_flow` runs it | `build/flow/` |

`make test` is what CI runs through `.ci/run`, which first installs what it
uses. The clean-clone CI run of commit 7fa79da, with an empty HOME and
nothing else running, took 74 minutes on 8 cores, over the aim of 30.
Its runs add up to 557 core-minutes, against the 180 that would keep CI
inside 120 minutes on 2 cores. Its five slowest runs were:

| Run | Minutes |
|---|---|
| `pattern_inverse` at tt | 35.2 |
| `pattern_inverse` at sf_cold | 34.9 |
| `pattern_inverse` at ss_cold | 33.7 |
| `pattern_inverse` at ff_hot | 33.5 |
| `pattern_inverse` at fs_hot | 32.9 |

The two pattern benches set the floor, whole-macro transients of 37 cycles on
the 16 extracted slices; the design notes, "CI time", give what stands in the
way of 30 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells with their symbols |
| `spice/` | Hand-written levels and stdcell netlists, with the script that types out the regular ones |
| `rtl/` | The sequencer in SystemVerilog, its synthesis rules and its Makefile part |
| `tb/` | The sequencer's self-checking Icarus bench and its reset test, with their runner |
| `flow/` | Configuration, constraints and report script of the sequencer's OpenROAD flow |
| `layout/` | Magic script of the column slice, its rule script and its Makefile part |
| `scripts/` | Yosys scripts (synthesis, and `write_spice` of the gate netlist), the flow runner, and the writer of the results table |
| `benches/` | ngspice decks, with the script that writes their stimulus; `benches/model/` holds the model bench's block decks and its transistor read |
| `kumiko/` | Python: the read-failure model and its command bench, the VDD sweep, and the SNM square |
| `modes/` | Mode-change decks, their configuration and the writer of their page, run outside CI |
| `crossings/` | Configuration and decks of the crossings, run outside CI |
| `tests/` | pytest, with its cases and the planted faults (patches applied to a copy) |
| `signoff/` | Sign-off configurations, the copied limits and the pending list |
| `doc/` | Datasheet, design review, design notes, attempt records, mode changes, crossings, plots and the scripts that draw them |
