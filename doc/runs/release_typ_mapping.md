Written by `bidex map build/lib/typ/bidex_typ.lib` at commit fd7c6c9, on a machine of 8 cores, 2026-12-22.

# Mapping onto bidex_typ

## synth/comparator.v

Yosys 0.69+post mapped the design with `dfflibmap` and `abc -liberty build/lib/typ/bidex_typ.lib` (synth/map.tcl) in 0.5 s and wrote `build/synth/comparator/comparator_mapped.v`.

| cell | count | area |
|---|---:|---:|
| sg13g2_a22oi_1 | 3 | 32.659 |
| sg13g2_inv_1 | 11 | 59.875 |
| sg13g2_nand2_1 | 14 | 101.606 |
| sg13g2_nor3_2 | 2 | 32.659 |
| sg13g2_xnor2_1 | 7 | 101.606 |
| total | 37 | 328.406 |

The netlist, each cell read from the same Liberty as its function, was proved equal to the RTL through a miter and `sat -verify -prove trigger 0` (synth/prove.tcl) in 0.1 s:

    SAT proof finished - no model found: SUCCESS!

## synth/counter.v

Yosys 0.69+post mapped the design with `dfflibmap` and `abc -liberty build/lib/typ/bidex_typ.lib` (synth/map.tcl) in 0.4 s and wrote `build/synth/counter/counter_mapped.v`.

| cell | count | area |
|---|---:|---:|
| sg13g2_dfrbp_1 | 4 | 210.470 |
| sg13g2_inv_1 | 4 | 21.773 |
| sg13g2_mux2_1 | 4 | 72.576 |
| sg13g2_nand2_1 | 1 | 7.258 |
| sg13g2_nor3_2 | 1 | 16.330 |
| sg13g2_xnor2_1 | 3 | 43.546 |
| total | 17 | 371.952 |

The netlist, each cell read from the same Liberty as its function and its ff group, was proved equal to the RTL from a zero start through a miter and `sat -tempinduct -prove trigger 0` (synth/prove_sequential.tcl) in 0.1 s. Induction closed at depth 2 of at most 12:

    Induction step proven: SUCCESS!

