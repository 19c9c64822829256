# Sizings of fa_slice at the corners of the loop's space

Written by `python -m fastcarrysizer.corners` from cells/fa_slice/sizing.json, the template and the kit's rule
table; tests/test_corners.py requires them to equal what it writes. `make sizings` draws fa_slice from each and
runs `signoff run signoff/sizing.toml --only drc,lvs -D sizing=NAME`.

| File | Finger widths |
|---|---|
| least.json | every group at the kit's least width (Act.a) |
| widest.json | every group at the widest that both rows of the slice hold at once |
| least_widest.json | least and widest alternating from group to group within each kind, least first |
| widest_least.json | the same, widest first |

Finger counts are the committed ones.
