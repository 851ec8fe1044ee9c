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
clone of commit 78ffe4b, 54 minutes on 8 cores that also ran the
crossings pass). The column slice is drawn, and every whole-macro bench
(pattern, access, wake, leak, power, pdentry, write) simulates its extracted
netlist with the rest of the macro on its schematics and estimated wire, so
those rows are marked as from the extracted slice. The bitcell, offset and rail
benches are on the schematic. The read-failure model is not built yet, so no
figure comes from the model. The table is written by
`scripts/results_table.py` from that run's `build/signoff/kumiko/spec/values.csv`.
A mean or sigma row is over 50 fixed-seed mismatch samples at its corner, a
sampled row without a statistic shows its worst sample, and the mean minus
4 sigma goals below the table take the worst corner.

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
| wm_sigma_sf_cold | enters a goal | mV |  |  |  | 19.86 |  | schematic |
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
| read_access | at most 4 | ns | 1.769 | 2.851 | 1.285 | 2.216 | 2.281 | extracted slice |
| bitline_dv | at least 100 | mV | 253.4 | 171.2 | 330.3 | 192.7 | 237.4 | extracted slice |
| wake_up | at most 50 | ns | 41.3 | 42.45 | 40.81 | 41.76 | 41.84 | extracted slice |
| wl_rail_startup | at most 10 | mV | 0.051 | 0.1783 | 0.245 | 0.5836 | 0.374 | extracted slice |
| pd_leakage | at most 4 | uA |  |  | 3.473 |  |  | extracted slice |
| active_power | at most 0.4 | mW | 0.3465 |  |  |  |  | extracted slice |
| model_agreement | at most 10 |  |  |  |  |  |  | not measured |
| vmin_model | at most 1, stretch |  |  |  |  |  |  | not measured |
| seq_bench | at most 0 |  |  |  |  |  |  | not measured |
| seq_reset | at most 0 |  |  |  |  |  |  | not measured |
| seq_route | at most 0 |  |  |  |  |  |  | not measured |
| seq_setup_slow | at least 0 |  |  |  |  |  |  | not measured |
| seq_hold_slow | at least 0 |  |  |  |  |  |  | not measured |
| seq_setup_fast | at least 0 |  |  |  |  |  |  | not measured |
| seq_hold_fast | at least 0 |  |  |  |  |  |  | not measured |
| pd_entry_write | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted slice |
| cell_write | at most 0 |  | 0 | 0 | 0 | 0 | 0 | extracted slice |
| write_bitline | at most 100 | mV | 2.127 | 1.13 | 4.288 | 1.156 | 1.631 | extracted slice |
| write_end_order | at least 0 | ps | 378.8 | 615.2 | 262.7 | 465.6 | 490.6 | extracted slice |
| write_word_line_peak | at most 20 | mV | 0.076 | 0.176 | 0.073 | 0.191 | 0.044 | extracted slice |
| rail_startup_tt | at most 10 | mV | 2.739 |  |  |  |  | schematic |
| rail_startup_ss_cold | at most 10 | mV |  | 2.646 |  |  |  | schematic |
| rail_startup_ff_hot | at most 10 | mV |  |  | 1.804 |  |  | schematic |
| rail_startup_sf_cold | at most 10 | mV |  |  |  | 2.789 |  | schematic |
| rail_startup_fs_hot | at most 10 | mV |  |  |  |  | 2.729 | schematic |
| sense_offset_sigma_tt | at most 15 | mV | 10.58 |  |  |  |  | schematic |
| sense_offset_mean_tt | at least -5, at most 5 | mV | -2.529 |  |  |  |  | schematic |
| sense_resolve_tt | at most 200 | ps | 62.55 |  |  |  |  | schematic |
| sense_offset_sigma_ss_cold | at most 15 | mV |  | 11.13 |  |  |  | schematic |
| sense_offset_mean_ss_cold | at least -5, at most 5 | mV |  | -2.747 |  |  |  | schematic |
| sense_resolve_ss_cold | at most 200 | ps |  | 109.4 |  |  |  | schematic |
| sense_offset_sigma_ff_hot | at most 15 | mV |  |  | 9.952 |  |  | schematic |
| sense_offset_mean_ff_hot | at least -5, at most 5 | mV |  |  | -2.319 |  |  | schematic |
| sense_resolve_ff_hot | at most 200 | ps |  |  | 39.09 |  |  | schematic |
| sense_offset_sigma_sf_cold | at most 15 | mV |  |  |  | 11.01 |  | schematic |
| sense_offset_mean_sf_cold | at least -5, at most 5 | mV |  |  |  | -2.696 |  | schematic |
| sense_resolve_sf_cold | at most 200 | ps |  |  |  | 88 |  | schematic |
| sense_offset_sigma_fs_hot | at most 15 | mV |  |  |  |  | 10.62 | schematic |
| sense_offset_mean_fs_hot | at least -5, at most 5 | mV |  |  |  |  | -2.564 | schematic |
| sense_resolve_fs_hot | at most 200 | ps |  |  |  |  | 73.78 | schematic |

Figures from the CI run of commit 78ffe4b.

| Goal | Limit | Worst corner value |
|---|---|---|
| read_snm_m4s_mv, read SNM mean minus 4 sigma at 1.08 to 1.32 V | at least 50 mV | 178.80 mV |
| write_margin_m4s_mv, write margin mean minus 4 sigma | at least 150 mV | 176.23 mV |
| read_snm_1v0_m4s_mv, the stretch goal at 1.0 V | recorded | 166.74 mV |

The drawn slice's own configuration, `signoff/column.toml`, ends in SIGNOFF
PASS in the same run: zero DRC errors, an LVS match, the column read
(`column_bitline_dv`) 259.6, 178.0, 332.4, 179.9 and 262.1 mV over tt, ss_cold, ff_hot, sf_cold and
fs_hot, the worst tie distance 11.68 um (at most 20) and no wide-metal
violation. Both planted faults of the run are caught: the rail's boost trim
switches on the wrong bits (`rail_startup_ss_cold`) and a tie row left out of
the slice (`column_tie_distance`).

Every locked row that is measured holds with at least 10% of its limit to
spare. The tightest are active power (0.3465 mW against 0.4 mW at tt, 13%),
power-down leakage (3.473 uA against 4 uA at ff_hot, 13%) and wake-up
(42.45 ns against 50 ns at ss_cold, 15%). The access rows are judged over
eight back-to-back reads after an idle cycle. The rows `model_agreement` and
`vmin_model` wait for the model, and the sequencer's logic rows wait for its
Icarus benches and flow. They stand, with every other part not built yet, in
`signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| CLK | input | both | Clock, rising edge, 100 MHz nominal |
| CS | input | VDDP | Access request, sampled at the rising edge |
| WE | input | VDDP | 1 writes D, 0 reads into Q |
| A[3:0] | input | VDDP | Word address |
| D[15:0] | input | VDDP | Write data |
| Q[15:0] | output | VDD | Read data, held until the next read and forced low while the periphery is isolated |
| PD | input | VDD | Power-down request, sampled at the rising edge. Change it only while CLK is high |
| RST_N | input | VDD | Asynchronous reset of the sequencer, active low. Reset leaves the macro asleep |
| READY | output | VDD | High when an access presented at the next rising edge will be taken |
| TRIM[1:0] | input | VDD | Static underdrive step. Code 2 is the signed-off setting |
| VDD, VSS | supply | | 1.08 to 1.32 V |

The top subcircuit is `kumiko_sram` in `spice/kumiko_sram.spice`, with its
ports in the order CLK CS WE A3..A0 D15..D0 Q15..Q0 PD RST_N READY TRIM1 TRIM0
VDD VSS.

The sequencer's clock is held high wherever an edge can't change its state:
asleep with PD high, and active with PD low. The gate takes its hold term
through a latch that is open only while CLK is high, so a PD change while CLK
is low is meant to be safe and to cost one cycle, of wake-up or of entry. The
sequencer's Icarus bench that will check this is not built yet, and every
figure here is for PD moved while CLK is high.

## Operation

After reset the macro is asleep. With PD low, the first rising edge turns on
the trickle header segment and the rail bleed (WAKE1), the second turns on the
main header segments (WAKE2), and the third turns on the rail select, releases
the word line clamps, the periphery reset and the output isolation, and raises
READY. The first access is taken at the fourth edge.

On a read the input registers capture A, CS and WE, precharge is released, and
WLEN opens the decoder, so one word line rises from the underdriven rail. A
copy of the decoder gate and of a word line driver, loaded with half a row,
rises beside it and fires SAE through a tapered chain once the bitlines have
split by about 170 mV at ss_cold. As SAE rises, WLCUT_N closes every final
decoder gate, so the word line falls one gate and a driver later. The read
strobe is taken straight from SAE, the output latch drives Q, and precharge
returns at the falling clock edge.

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
Magic, Netgen, KLayout, and `signoff`, the sign-off command that judges every
row of the specification, with the IHP SG13G2 kit under `$PDK_ROOT`. Python 3
with the packages in `requirements.txt` runs the SNM code, the layout rule
script and their tests.

```
make        # netlist every view, draw the slice, then run the sign-off
make test   # the same views, pytest, then signoff run on each configuration
```

`signoff/kumiko.toml` (kind models) judges the macro's rows, and
`signoff/column.toml` (kind analog) the drawn slice: DRC, LVS, extraction, its
read and the project's own latch-up and wide-metal rules. Three more targets
run outside CI: `make layout-png` draws `doc/kumiko_column.png`, and
`make crossings` and `make review` run the crossings of the specification's
ranges and the review runs (`doc/crossings.rst`).

`make test` is what CI runs through `.ci/run`, which first installs what it
uses. On 8 cores the whole CI run of commit 78ffe4b took 54 minutes, over the
aim of 30, while the machine also ran the crossings pass four runs at a time,
and a run of commit 0652802 beside the same pass took 49 minutes. The pattern
bench sets the floor: one run took 30.2 minutes at ss_cold with the drawn slice
(`minutes = 61` in `signoff/kumiko.toml`). The last line of each sign-off
log is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells with their symbols |
| `spice/` | Hand-written levels and stdcell netlists, with the script that types out the regular ones |
| `rtl/` | The sequencer in SystemVerilog and its synthesis rules |
| `layout/` | Magic script of the column slice, its rule script and its picture |
| `crossings/` | Configuration and decks of the crossings, run outside CI |
| `scripts/` | Synthesis script, the converter of the gate netlist to SPICE, and the writer of the results table |
| `benches/` | ngspice decks, with the script that writes their stimulus |
| `kumiko/` | Python measurement code (the SNM square) |
| `tests/` | pytest, with its cases |
| `signoff/` | Sign-off configuration, the copied limits and the pending list |
| `doc/` | Design review, design notes, crossings and the slice's picture |
