# Committed samples

| file | what it holds | run that made it |
|---|---|---|
| `typ_1p20V_25C/efidel_typ_1p20V_25C.lib` | NLDM Liberty of sg13g2_inv_2 and sg13g2_nand3_1 at the nominal corner | `efidel run --corner typ_1p20V_25C --cells sg13g2_inv_2 sg13g2_nand3_1 --jobs 2` on 2026-12-20, a copy of `build/liberty/efidel_typ_1p20V_25C.lib` |
| `channels/typ_1p20V_25C.json` | the released exp channels at the nominal corner, none so far | `efidel fit --corner typ_1p20V_25C --cells sg13g2_inv_2 sg13g2_nand3_1 --jobs 2` on 2026-12-20, a copy of `build/channels/typ_1p20V_25C.json` |
| `channels/typ_1p20V_25C.missed.json` | the channels that miss and stand in `signoff/pending`, marked as never released | the same run, a copy of `build/channels/typ_1p20V_25C.missed.json` |

Sign-off's `[[rebuilt]]` entry compares the Liberty sample with the library that CI builds afresh, so a change in the method that moves a figure by more than 1% or 0.5 ps must come with a new sample. CI fits the channels of both cells afresh on every run, and stops when one misses without a row in `signoff/pending`. It does not compare them with the committed channel files.
