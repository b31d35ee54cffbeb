Written by `bidex paths build/lib/typ/bidex_typ.lib --chains sta/chain_sample.v sta/chain_release.v sta/register_path.v --corner typ` at commit 3fecd23, on a machine of 8 cores, 2026-12-31.

| chain | input edge | output edge | OpenSTA (ns) | ngspice (ns) | error | bound | result |
|---|---|---|---|---|---|---|---|
| chain_sample | rise | rise | 0.3785 | 0.3649 | +3.74 % | 10 % | pass |
| chain_sample | fall | fall | 0.3910 | 0.3803 | +2.81 % | 10 % | pass |
| chain_release | rise | fall | 0.4948 | 0.4971 | -0.48 % | 10 % | pass |
| chain_release | fall | rise | 0.4388 | 0.4414 | -0.59 % | 10 % | pass |
| register_path | rise | rise | 0.2754 | 0.2722 | +1.19 % | 10 % | pass |
| register_path | fall | fall | 0.2643 | 0.2594 | +1.90 % | 10 % | pass |

OpenSTA read `build/lib/typ/bidex_typ.lib` with an input transition of 0.0966 ns and 0.0234 pF on the output, with no wires. ngspice ran the same chain of kit subcircuits with a straight input ramp of the same 20 % to 80 % time, the side pins at the rails and the load at the output; each arrival runs from the input's 50 % crossing to the output's. The error is OpenSTA's arrival less ngspice's, over ngspice's.

| chain | stage | cell | timed pin | side pins | sense |
|---|---|---|---|---|---|
| chain_sample | u1 | sg13g2_inv_1 | A | none | negative |
| chain_sample | u2 | sg13g2_nand2_1 | A | B=1 | negative |
| chain_sample | u3 | sg13g2_a22oi_1 | A1 | A2=1, B1=1, B2=0 | negative |
| chain_sample | u4 | sg13g2_xnor2_1 | A | B=0 | negative |
| chain_sample | u5 | sg13g2_buf_8 | A | none | positive |
| chain_release | u1 | sg13g2_a221oi_1 | A1 | A2=1, B1=0, B2=1, C1=0 | negative |
| chain_release | u2 | sg13g2_mux2_1 | S | A0=0, A1=1 | positive |
| chain_release | u3 | sg13g2_nor3_2 | B | A=0, C=0 | negative |
| chain_release | u4 | sg13g2_inv_1 | A | none | negative |

Each register path runs from the launching flip-flop's clock edge, at the same slew, to the capturing flip-flop's D pin, for both values the launching one takes. The input edge above is that of its Q, the output edge that of the D pin. OpenSTA's setup check at the capturing flip-flop, with a 10 ns clock, is given beside it:

| chain | launching Q | capturing D | arrival (ns) | required (ns) | setup slack (ns) |
|---|---|---|---|---|---|
| register_path | rise | rise | 0.2754 | 9.9083 | 9.6329 |
| register_path | fall | fall | 0.2643 | 9.9088 | 9.6445 |
