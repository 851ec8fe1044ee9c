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
   TRIM[1:0] -> [wlrail: pMOS divider vs nMOS bleed, MIM decap]   [header: 4 pMOS segments] -> VDDP
                  |  VWLR          WRITE selects VDD                    |
                  +--[rail select]--> VWLD                              | (gated periphery)
                                       |                                |
 A[3:0] -> [input regs] -> [decoder] -> [16 x wldrv] -> WL[15:0] -> [ 16 x 16 bitcell array ]
 CS, WE, D  [ctrl: phases, PCHB, WLEN, WDE, WRITE]       |               | BL/BLB x 16
 CLK ------>[      sense-enable delay chain -> SAE ]  [16 x wlclamp]   [precharge][senseamp][writedrv] x 16
                                                          ^                      |
 PD, RST_N -> [sequencer, always on] --CLAMP--------------+                [output latch] -> [iso] -> Q[15:0]
              HDR_N[3:0], RAIL_EN, WLS_EN, PRST_N, ISO_N, READY
```

## Results

RESULTS_TABLE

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

A PD change while CLK is low is safe, because the sequencer's clock gate takes
its hold term through a latch that is closed while CLK is low. It costs one
cycle of wake-up, so the wake-up time below assumes that PD changes while CLK
is high.

## Operation

After reset the macro is asleep. With PD low, the first rising edge turns on
the trickle header segment and the rail bleed (WAKE1), the second turns on the
main header segments (WAKE2), and the third turns on the rail select, releases
the word line clamps, the periphery reset and the output isolation, and raises
READY. The first access is taken at the fourth edge.

On a read the input registers capture A, CS and WE, precharge is released, one
word line rises from the underdriven rail, and the sense-enable delay chain
fires the sense amplifiers. The word line falls at sense enable, the output
latch drives Q, and precharge returns at the falling clock edge. On a write the
rail select moves VWLD to VDD before the word line rises, and the write driver
pulls the bitline of the zero side low.

PD high at a rising edge lowers READY. An access sampled at that edge still
completes (DRAIN), and at the next edge the sequencer clamps the word lines,
resets and isolates the periphery, turns off the rail bleed, the rail select
and every header segment, and holds its own clock high.

## Build and test

The project needs the tools of this machine on PATH: ngspice, xschem, Yosys,
and `signoff`, the sign-off command that judges every row of the
specification, with the IHP SG13G2 kit under `$PDK_ROOT`. Python 3 with the
packages in `requirements.txt` runs the SNM code and its tests.

```
make        # netlist every view, then run the sign-off
make test   # the same views, pytest, then signoff run on each configuration
```

`make test` is what CI runs through `.ci/run`. The last line of each sign-off
log is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells with their symbols |
| `spice/` | Hand-written levels and stdcell netlists, with the script that types out the regular ones |
| `rtl/` | The sequencer in SystemVerilog and its synthesis rules |
| `scripts/` | Synthesis script and the converter of the gate netlist to SPICE |
| `benches/` | ngspice decks, with the script that writes their stimulus |
| `kumiko/` | Python measurement code (the SNM square) |
| `tests/` | pytest, with its cases |
| `signoff/` | Sign-off configuration, the copied limits and the pending list |
| `doc/` | Design review and design notes |
