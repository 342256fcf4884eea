* hand-written excerpt of Magic's extraction of the core, for tests/test_heads.py
.subckt core iend oend vcc vterm gnd
X10 emitter xc1_es gnd rppd l=0.5u w=15u
X89 vterm iend gnd rppd l=0.5u w=4u
X105 oend net_a gnd rppd l=0.52u w=24.75u
X114 net_b net_c gnd rppd l=0.52u w=24.75u
X131 net_d vcc gnd rppd l=0.52u w=24.75u
X298 net_a net_b gnd rppd l=0.52u w=24.75u
X313 net_c net_d gnd rppd l=0.52u w=24.75u
X120 vterm xti_d gnd rppd l=0.5u w=25u
Cw406 gnd oend 6.04198e-15
.ends core
