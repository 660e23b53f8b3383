# Junction capacitance

The kit's model cards (`7nm_TT.pm`, `7nm_SS.pm`, `7nm_FF.pm`) run on BSIM-CMG 111 through OSDI with `bulkmod = 1`, so every FinFET has a source and a drain junction to its fourth terminal. The model sums each junction's zero-bias capacitance from three terms:

| Term | Card parameter | Instance parameter | Value on these cards |
| --- | --- | --- | --- |
| bottom area | `cjs`, `cjd` (default 5e-4 F/m²) | `asej`, `adej` (default 0) | zero, no area on any instance |
| sidewall perimeter | `cjsws`, `cjswd` (default 5e-10 F/m) | `psej`, `pdej` (default 0) | zero, no perimeter on any instance |
| gate-edge sidewall | `cjswgs`, `cjswgd` (default 0) | `nfin` times the fin width | zero, the cards leave `cjswgs` at 0 |

The cards set none of these parameters, and neither the blocks nor the kit's own cell netlists (schematic or extracted) give `asej`, `adej`, `psej` or `pdej`. Nothing is computed from `nfin`, `tfin`, `hfin` or `fpitch` for the junctions, because the one term that scales with the fin count has a zero card coefficient. The through-oxide terms (`aseo`, `pseo`) are zero for the same reason. Every device in the design is therefore simulated with no source or drain junction capacitance, and the drawn-geometry junctions must be given on each instance.

`junctions.py --run DIR` measures this on `cml_buf` at tt and 25 °C. The input `inn` is held at 0 V, so `Nin` is off with its drain `outp` near vdd, and a unit AC current at 1 GHz into `outp` gives the node capacitance. The same deck runs four times: with the kit's cards, with a copy of the cards whose six junction capacitances are set to zero, with junction areas and perimeters added to every device of a copy of the block, and with both. The areas use the fin pitch (27 nm) for the width of each fin and 34 nm of diffusion (the 54 nm site pitch less the 20 nm gate), which is an estimate, not a drawn layout.

| Case | `cjdt` of `Nin` | `cjst` of `Nin` | `cjdt` of `Nip` | `cjdt` of `Ntail` | Capacitance on `outp` |
| --- | --- | --- | --- | --- | --- |
| kit cards | 0 | 0 | 0 | 0 | 0.541 fF |
| junction capacitances zeroed | 0 | 0 | 0 | 0 | 0.541 fF |
| areas and perimeters added | 1.133 fF | 1.249 fF | 1.204 fF | 2.263 fF | 1.675 fF |
| areas added, capacitances zeroed | 0 | 0 | 0 | 0 | 0.541 fF |

`Ntail` is the top device of the lane tail's four-high stack of 88 fins. The junction adds 1.13 fF to the 48-fin drain reverse-biased near vdd (1.35 fF at zero bias), against the 9 fF of lane route and lane input on the same node. Almost all of it is sidewall, because the perimeter term is 60 times the area term for these defaults. The whole run takes under a second of one core.
