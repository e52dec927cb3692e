* Charge drawn from each rail and by the sequencer, 1 V for 1 pC.
* It is integrated at the solver's own steps, so a coarse output grid cannot alias the
* current's edges. The shunts leave a time constant of 1000 s.

bq_vdd 0 q_vdd i=-i(vvdd)
bq_v9 0 q_v9 i=-i(vv9)
bq_v7 0 q_v7 i=-i(vv7)
bq_v4 0 q_v4 i=-i(vv4)
bq_v5 0 q_v5 i=-i(vv5)
bq_v2 0 q_v2 i=-i(vv2)
bq_seq 0 q_seq i=i(vseq)
cq_vdd q_vdd 0 1p
cq_v9 q_v9 0 1p
cq_v7 q_v7 0 1p
cq_v4 q_v4 0 1p
cq_v5 q_v5 0 1p
cq_v2 q_v2 0 1p
cq_seq q_seq 0 1p
rq_vdd q_vdd 0 1e15
rq_v9 q_v9 0 1e15
rq_v7 q_v7 0 1e15
rq_v4 q_v4 0 1e15
rq_v5 q_v5 0 1e15
rq_v2 q_v2 0 1e15
rq_seq q_seq 0 1e15
.ic v(q_vdd)=0 v(q_v9)=0 v(q_v7)=0 v(q_v4)=0 v(q_v5)=0 v(q_v2)=0 v(q_seq)=0
