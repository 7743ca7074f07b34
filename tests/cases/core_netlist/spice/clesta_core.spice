* test case: a two-level core around the drawn leaf
.subckt clesta_core a b vss
Xpower a b vss clesta_power
Xbuf   b a vss vss sg13g2_buf_1
.ends
