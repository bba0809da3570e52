# deepsub-maccells

The dsm library is a set of SKY130 standard cells for a 0.5 V supply, drawn for the
critical path of a near-threshold multiply-accumulate block. Each cell is drawn by a
Magic Tcl procedure on a 5.44 um row of `dsm_site`, has a hand-written CDL schematic,
and its LEF is written by Magic from the layout. Logic uses the lvt nfet and the
standard pfet of the kit at L = 0.15 um and at least 0.42 um wide.

This release holds the row template and nine cells, with Liberty at two corners
and a Verilog model of each cell from the project's own characteriser, and the
8 x 8 Booth multiplier of the MAC on them, in gate-level Verilog and placed and
routed on rows of `dsm_site`. The number at the end of a cell name is
its drive under the rule of the library datasheet, `doc/dsm_library.rst`.

| Cell          | Function                        | Size (sites) |
|---------------|---------------------------------|-------------:|
| `dsm_inv_2`   | Y = !A, drive 2                 | 3            |
| `dsm_buf_4`   | Y = A, drive 4                  | 6            |
| `dsm_xnor2_2` | Y = !(A ^ B), pass transistors  | 19           |
| `dsm_xor2_2`  | Y = A ^ B, XNOR core, inverter  | 9            |
| `dsm_and2_2`  | Y = A & B, pass transistors     | 11           |
| `dsm_fa_2`    | S, CO of A + B + CI, full adder | 20           |
| `dsm_tap_1`   | well ties, end cap              | 2            |
| `dsm_tie_1`   | HI = 1, LO = 0                  | 4            |
| `dsm_fill_1`  | filler, rails and wells only    | 1            |

## Set-up

On a fresh machine, from the repository root:

    make all      # layouts, extracted netlists, LEF, Liberty, Verilog and the routed block under build/
    make check    # tcltest suites, five-corner bench runs, sizing, the Booth selection
                  # and the multiplier in Icarus, then signoff run signoff/dsm.toml

`make check` ends with the last line of `signoff`. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, the list of
what is not built or not met yet.

## Tools

The project needs the machine's `signoff` command, which judges the layouts, the
schematics, the LEF and the specification rows, and these tools.

| Tool                | Use                                                     |
|---------------------|---------------------------------------------------------|
| Magic               | layout from Tcl, GDS, LEF, the block's GDS, and extraction inside signoff |
| netgen              | LVS inside signoff                                      |
| ngspice             | benches, sizing, corner runs and characterisation       |
| KLayout             | the kit's DRC deck inside signoff                       |
| OpenROAD            | the block flow, and tap placement runs for the tap datasheet |
| Icarus Verilog      | every operand pair of the Booth blocks, with specify    |
| tclsh and tcltest   | drivers and unit tests                                  |
| make                | the build                                               |

The kit is sky130A under `$PDK_ROOT`, with the combined ngspice models. No package
is replaced by another.

## Layout of the repository

| Path                     | Contents                                              |
|--------------------------|-------------------------------------------------------|
| `tech/`                  | site LEF, template procedures, layer constants        |
| `cells/NAME/`            | layout Tcl, CDL, committed LEF and Verilog, datasheet |
| `char/`                  | characteriser, Liberty and Verilog writers            |
| `lib/`                   | committed Liberty of each corner                      |
| `bench/`                 | SPICE benches, the sizing driver and the corner runner|
| `block/flow/`            | OpenROAD and Magic steps of the block flow, its gate  |
| `block/booth/`           | Booth selection netlist, its generator, model, bench, flow settings |
| `block/mult/`            | Booth multiplier netlist, its generator, model, bench, flow settings |
| `signoff/`               | `dsm.toml`, the locked `dsm.limits.toml`, `pending`   |
| `tests/`                 | tcltest suites, `cases/`, `fixtures/`, `faults/`      |
| `doc/`                   | library datasheet and the design review table         |

Everything built goes under `build/`, which is not committed.
