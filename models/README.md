# Committed Liberty samples

`typ_1p20V_25C/efidel_typ_1p20V_25C.lib` holds sg13g2_inv_2 and sg13g2_nand3_1 at the nominal corner. It was written by `efidel run --corner typ_1p20V_25C --cells sg13g2_inv_2 sg13g2_nand3_1 --jobs 2` on 2026-12-20, and is a copy of `build/liberty/efidel_typ_1p20V_25C.lib` from that run. Sign-off's `[[rebuilt]]` entry compares it with the library that CI builds afresh, so a change in the method that moves a figure by more than 1% or 0.5 ps must come with a new sample.
