* test case: the block that holds the drawn leaf
.subckt clesta_power a b vss
Xstage a b
+ vss pa_stage
XRload a vss vss rppd w=1u l=10u b=0
.ends
