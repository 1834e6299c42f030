.subckt branch a b vss
xhigh a n1 vss rhigh w=0.5u l=7.6u b=0
xppd n1 b vss rppd w=0.5u l=73.57u b=0
.ends branch
