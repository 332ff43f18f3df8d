# Bias rail coupling

VBN and VBP are high-impedance lines, held only by the replica and the reference of dcl_bias, so a full-swing net on a neighbouring Metal3 track moves them. This study extracts one rated row of Metal3 with Magic, then applies the coupling to the schematic netlists of dcl_buf and dcl_bias at I0 = 2 uA, with the rated load of the bias lines, at tt. You run it with `bash studies/bias_coupling/run.sh`, and it writes its files to `build/studies/bias_coupling`.

The script takes the rated load from the cvbp and cvbn lines of the dcl_buf fixture in the sign-off configuration, and the row length as 32 slices of the widest DCL gate in the cell table, from the SIZE of its built LEF (or the committed one). It exports the schematic netlists with `make`, so the probe follows the present device sizes.

## Results

The figures below were printed by that script on the schematics of the present cells (Magic 8.3.629, KLayout 0.30.8, ngspice 45, tt at 1.2 V and 25 C). The rated load was 0.357 pF on VBP and 0.349 pF on VBN, and the row was 32 dcl_mux2 slices of 4.8 um, 153.6 um in all.

| Arrangement | Coupling to VBN over 153.6 um |
| --- | --- |
| aggressor on the track next to VBN | 32.2 fF |
| one empty track between them | 9.65 fF |
| supply-tied shields on both sides of VBN | none to the aggressor, 32.2 fF to each shield |

| Coupling | Rise of VBN | High level of OUT, before and least after the edge |
| --- | --- | --- |
| 0 | 0 mV | 0.500 V, 0.500 V |
| 9.65 fF | 30.2 mV | 0.500 V, 0.421 V |
| 32.2 fF | 94.6 mV | 0.500 V, 0.166 V |

A net on the next track drags the high level far under the 0.30 V swing floor, and even an empty track between them takes 79 mV off it at tt, so the slices carry supply-tied shields on tracks 3 and 5 (VSS) and 14 and 16 (VDD). Magic's extraction gives no coupling through a shield, and the residual coupling through a shield of finite resistance is not modelled here. A bench of a switching net beside the rails in the routed block is still to be written.

The shields add about 2.0 fF to each bias line for every 4.8 um slice (two shields at 32.2 fF per 153.6 um), and the rated load of dcl_bias, which `make rated-load` measures on the extracted slice with its shields tied, includes them.
