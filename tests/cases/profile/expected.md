| deck kind | decks | CPU s | CPU s per deck |
|---|---|---|---|
| chain sg13g2_xor2_1 | 1 | 31 | 31.00 |
| chain sg13g2_nand3_1, signoff fault copy | 1 | 20 | 20.00 |
| arc | 2 | 2 | 1.00 |
| signoff's own checks | 1 | 2 | 2.00 |
| hand-written or test deck, unit test | 1 | 1 | 1.00 |
| arc in place | 1 | 0 | 0.50 |
| all | 7 | 56 | 8.07 |
