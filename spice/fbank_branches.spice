* RESISTOR MAKEUP
* Every segment is an rhigh strip in series with an rppd strip, both 0.5 um wide, and in both branches
* 40 % of the typical resistance is rhigh. Pure rhigh would spread from
* 0.6 to 1.45 times nominal over the corners, the mix spreads from 0.79 to 1.24 times.
* The 500 kOhm branch has 8 segments (rhigh 7.6 um, rppd 73.57 um). The 3.9 MOhm branch has
* 16 segments (rhigh 30.0 um, rppd 287.4 um), so no strip is longer than 300 um and the body
* capacitance (about 0.5 pF on the 3.9 MOhm branch) is spread along the resistor.
* Both lengths are trimmed so that resistor plus gate on-resistance is 500.0 kOhm and 3900 kOhm at tt, 27 C.

.subckt fbank_r500k a b vss
xhigh1 a n1 vss rhigh w=0.5u l=7.6u b=0
xppd1 n1 n2 vss rppd w=0.5u l=73.57u b=0
xhigh2 n2 n3 vss rhigh w=0.5u l=7.6u b=0
xppd2 n3 n4 vss rppd w=0.5u l=73.57u b=0
xhigh3 n4 n5 vss rhigh w=0.5u l=7.6u b=0
xppd3 n5 n6 vss rppd w=0.5u l=73.57u b=0
xhigh4 n6 n7 vss rhigh w=0.5u l=7.6u b=0
xppd4 n7 n8 vss rppd w=0.5u l=73.57u b=0
xhigh5 n8 n9 vss rhigh w=0.5u l=7.6u b=0
xppd5 n9 n10 vss rppd w=0.5u l=73.57u b=0
xhigh6 n10 n11 vss rhigh w=0.5u l=7.6u b=0
xppd6 n11 n12 vss rppd w=0.5u l=73.57u b=0
xhigh7 n12 n13 vss rhigh w=0.5u l=7.6u b=0
xppd7 n13 n14 vss rppd w=0.5u l=73.57u b=0
xhigh8 n14 n15 vss rhigh w=0.5u l=7.6u b=0
xppd8 n15 b vss rppd w=0.5u l=73.57u b=0
.ends fbank_r500k

.subckt fbank_r3m9 a b vss
xhigh1 a n1 vss rhigh w=0.5u l=30.0u b=0
xppd1 n1 n2 vss rppd w=0.5u l=287.4u b=0
xhigh2 n2 n3 vss rhigh w=0.5u l=30.0u b=0
xppd2 n3 n4 vss rppd w=0.5u l=287.4u b=0
xhigh3 n4 n5 vss rhigh w=0.5u l=30.0u b=0
xppd3 n5 n6 vss rppd w=0.5u l=287.4u b=0
xhigh4 n6 n7 vss rhigh w=0.5u l=30.0u b=0
xppd4 n7 n8 vss rppd w=0.5u l=287.4u b=0
xhigh5 n8 n9 vss rhigh w=0.5u l=30.0u b=0
xppd5 n9 n10 vss rppd w=0.5u l=287.4u b=0
xhigh6 n10 n11 vss rhigh w=0.5u l=30.0u b=0
xppd6 n11 n12 vss rppd w=0.5u l=287.4u b=0
xhigh7 n12 n13 vss rhigh w=0.5u l=30.0u b=0
xppd7 n13 n14 vss rppd w=0.5u l=287.4u b=0
xhigh8 n14 n15 vss rhigh w=0.5u l=30.0u b=0
xppd8 n15 n16 vss rppd w=0.5u l=287.4u b=0
xhigh9 n16 n17 vss rhigh w=0.5u l=30.0u b=0
xppd9 n17 n18 vss rppd w=0.5u l=287.4u b=0
xhigh10 n18 n19 vss rhigh w=0.5u l=30.0u b=0
xppd10 n19 n20 vss rppd w=0.5u l=287.4u b=0
xhigh11 n20 n21 vss rhigh w=0.5u l=30.0u b=0
xppd11 n21 n22 vss rppd w=0.5u l=287.4u b=0
xhigh12 n22 n23 vss rhigh w=0.5u l=30.0u b=0
xppd12 n23 n24 vss rppd w=0.5u l=287.4u b=0
xhigh13 n24 n25 vss rhigh w=0.5u l=30.0u b=0
xppd13 n25 n26 vss rppd w=0.5u l=287.4u b=0
xhigh14 n26 n27 vss rhigh w=0.5u l=30.0u b=0
xppd14 n27 n28 vss rppd w=0.5u l=287.4u b=0
xhigh15 n28 n29 vss rhigh w=0.5u l=30.0u b=0
xppd15 n29 n30 vss rppd w=0.5u l=287.4u b=0
xhigh16 n30 n31 vss rhigh w=0.5u l=30.0u b=0
xppd16 n31 b vss rppd w=0.5u l=287.4u b=0
.ends fbank_r3m9
