# Bias rail coupling

VBN and VBP are high-impedance lines, held only by the replica and the reference of dcl_bias, so a full-swing net on a neighbouring Metal3 track moves them. This study extracts 250 um of Metal3 (the length of a rated row of 32 gate slices) with Magic, then applies the coupling to a schematic dcl_buf with a stand-in bias and the rated load (0.3 pF on VBN, 0.4 pF on VBP) at tt. You run it with `bash studies/bias_coupling/run.sh`, and it writes its files to `build/studies/bias_coupling`.

## Results

The figures below were printed by that script (Magic 8.3, ngspice 45, tt at 1.2 V and 25 C).

| Arrangement | Coupling to VBN over 250 um |
| --- | --- |
| aggressor on the track next to VBN | 52.3 fF |
| one empty track between them | 15.7 fF |
| grounded shields on both sides of VBN | none to the aggressor, 52.3 fF to each shield |

| Coupling | Rise of VBN | High level of OUT, before and least after the edge |
| --- | --- | --- |
| 0 | 0 mV | 0.474 V, 0.474 V |
| 15.7 fF | 57.5 mV | 0.474 V, 0.310 V |
| 25 fF | 89.0 mV | 0.474 V, 0.134 V |
| 52.3 fF | 172 mV | 0.474 V, 0.054 V |

An empty track alone leaves the high level at the swing limit at tt, so the slices carry supply-tied shields on tracks 3 and 5 (VSS) and 14 and 16 (VDD). Magic's extraction gives no coupling through a shield, and the residual coupling through a shield of finite resistance is not modelled here. A bench of a switching net beside the rails in the routed block is still to be written.

The shields add about 3.2 fF to each bias line for every 7.68 um of row (two shields at 52.3 fF per 250 um), so the rated load of dcl_bias must grow by that much per slice.
