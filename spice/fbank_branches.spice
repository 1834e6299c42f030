* RESISTOR MAKEUP
* Every segment is an rhigh strip in series with an rppd strip, both 0.5 um wide, and in both branches
* 40 % of the typical resistance is rhigh. Pure rhigh would spread from
* 0.6 to 1.45 times nominal over the corners, the mix spreads from 0.79 to 1.24 times.
* The 500 kOhm branch has 8 segments (rhigh 7.6 um, rppd 73.57 um). The 3.9 MOhm branch has
* 52 segments (rhigh 9.16 um, rppd 88.255 um), one to a column of the folded array, and the body
* capacitance (about 0.5 pF on the 3.9 MOhm branch) is spread along the resistor.
* The lengths are trimmed so that resistor plus gate on-resistance is 500.0 kOhm and 3900 kOhm at tt, 27 C.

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
xhigh1 a n1 vss rhigh w=0.5u l=9.16u b=0
xppd1 n1 n2 vss rppd w=0.5u l=88.255u b=0
xhigh2 n2 n3 vss rhigh w=0.5u l=9.16u b=0
xppd2 n3 n4 vss rppd w=0.5u l=88.255u b=0
xhigh3 n4 n5 vss rhigh w=0.5u l=9.16u b=0
xppd3 n5 n6 vss rppd w=0.5u l=88.255u b=0
xhigh4 n6 n7 vss rhigh w=0.5u l=9.16u b=0
xppd4 n7 n8 vss rppd w=0.5u l=88.255u b=0
xhigh5 n8 n9 vss rhigh w=0.5u l=9.16u b=0
xppd5 n9 n10 vss rppd w=0.5u l=88.255u b=0
xhigh6 n10 n11 vss rhigh w=0.5u l=9.16u b=0
xppd6 n11 n12 vss rppd w=0.5u l=88.255u b=0
xhigh7 n12 n13 vss rhigh w=0.5u l=9.16u b=0
xppd7 n13 n14 vss rppd w=0.5u l=88.255u b=0
xhigh8 n14 n15 vss rhigh w=0.5u l=9.16u b=0
xppd8 n15 n16 vss rppd w=0.5u l=88.255u b=0
xhigh9 n16 n17 vss rhigh w=0.5u l=9.16u b=0
xppd9 n17 n18 vss rppd w=0.5u l=88.255u b=0
xhigh10 n18 n19 vss rhigh w=0.5u l=9.16u b=0
xppd10 n19 n20 vss rppd w=0.5u l=88.255u b=0
xhigh11 n20 n21 vss rhigh w=0.5u l=9.16u b=0
xppd11 n21 n22 vss rppd w=0.5u l=88.255u b=0
xhigh12 n22 n23 vss rhigh w=0.5u l=9.16u b=0
xppd12 n23 n24 vss rppd w=0.5u l=88.255u b=0
xhigh13 n24 n25 vss rhigh w=0.5u l=9.16u b=0
xppd13 n25 n26 vss rppd w=0.5u l=88.255u b=0
xhigh14 n26 n27 vss rhigh w=0.5u l=9.16u b=0
xppd14 n27 n28 vss rppd w=0.5u l=88.255u b=0
xhigh15 n28 n29 vss rhigh w=0.5u l=9.16u b=0
xppd15 n29 n30 vss rppd w=0.5u l=88.255u b=0
xhigh16 n30 n31 vss rhigh w=0.5u l=9.16u b=0
xppd16 n31 n32 vss rppd w=0.5u l=88.255u b=0
xhigh17 n32 n33 vss rhigh w=0.5u l=9.16u b=0
xppd17 n33 n34 vss rppd w=0.5u l=88.255u b=0
xhigh18 n34 n35 vss rhigh w=0.5u l=9.16u b=0
xppd18 n35 n36 vss rppd w=0.5u l=88.255u b=0
xhigh19 n36 n37 vss rhigh w=0.5u l=9.16u b=0
xppd19 n37 n38 vss rppd w=0.5u l=88.255u b=0
xhigh20 n38 n39 vss rhigh w=0.5u l=9.16u b=0
xppd20 n39 n40 vss rppd w=0.5u l=88.255u b=0
xhigh21 n40 n41 vss rhigh w=0.5u l=9.16u b=0
xppd21 n41 n42 vss rppd w=0.5u l=88.255u b=0
xhigh22 n42 n43 vss rhigh w=0.5u l=9.16u b=0
xppd22 n43 n44 vss rppd w=0.5u l=88.255u b=0
xhigh23 n44 n45 vss rhigh w=0.5u l=9.16u b=0
xppd23 n45 n46 vss rppd w=0.5u l=88.255u b=0
xhigh24 n46 n47 vss rhigh w=0.5u l=9.16u b=0
xppd24 n47 n48 vss rppd w=0.5u l=88.255u b=0
xhigh25 n48 n49 vss rhigh w=0.5u l=9.16u b=0
xppd25 n49 n50 vss rppd w=0.5u l=88.255u b=0
xhigh26 n50 n51 vss rhigh w=0.5u l=9.16u b=0
xppd26 n51 n52 vss rppd w=0.5u l=88.255u b=0
xhigh27 n52 n53 vss rhigh w=0.5u l=9.16u b=0
xppd27 n53 n54 vss rppd w=0.5u l=88.255u b=0
xhigh28 n54 n55 vss rhigh w=0.5u l=9.16u b=0
xppd28 n55 n56 vss rppd w=0.5u l=88.255u b=0
xhigh29 n56 n57 vss rhigh w=0.5u l=9.16u b=0
xppd29 n57 n58 vss rppd w=0.5u l=88.255u b=0
xhigh30 n58 n59 vss rhigh w=0.5u l=9.16u b=0
xppd30 n59 n60 vss rppd w=0.5u l=88.255u b=0
xhigh31 n60 n61 vss rhigh w=0.5u l=9.16u b=0
xppd31 n61 n62 vss rppd w=0.5u l=88.255u b=0
xhigh32 n62 n63 vss rhigh w=0.5u l=9.16u b=0
xppd32 n63 n64 vss rppd w=0.5u l=88.255u b=0
xhigh33 n64 n65 vss rhigh w=0.5u l=9.16u b=0
xppd33 n65 n66 vss rppd w=0.5u l=88.255u b=0
xhigh34 n66 n67 vss rhigh w=0.5u l=9.16u b=0
xppd34 n67 n68 vss rppd w=0.5u l=88.255u b=0
xhigh35 n68 n69 vss rhigh w=0.5u l=9.16u b=0
xppd35 n69 n70 vss rppd w=0.5u l=88.255u b=0
xhigh36 n70 n71 vss rhigh w=0.5u l=9.16u b=0
xppd36 n71 n72 vss rppd w=0.5u l=88.255u b=0
xhigh37 n72 n73 vss rhigh w=0.5u l=9.16u b=0
xppd37 n73 n74 vss rppd w=0.5u l=88.255u b=0
xhigh38 n74 n75 vss rhigh w=0.5u l=9.16u b=0
xppd38 n75 n76 vss rppd w=0.5u l=88.255u b=0
xhigh39 n76 n77 vss rhigh w=0.5u l=9.16u b=0
xppd39 n77 n78 vss rppd w=0.5u l=88.255u b=0
xhigh40 n78 n79 vss rhigh w=0.5u l=9.16u b=0
xppd40 n79 n80 vss rppd w=0.5u l=88.255u b=0
xhigh41 n80 n81 vss rhigh w=0.5u l=9.16u b=0
xppd41 n81 n82 vss rppd w=0.5u l=88.255u b=0
xhigh42 n82 n83 vss rhigh w=0.5u l=9.16u b=0
xppd42 n83 n84 vss rppd w=0.5u l=88.255u b=0
xhigh43 n84 n85 vss rhigh w=0.5u l=9.16u b=0
xppd43 n85 n86 vss rppd w=0.5u l=88.255u b=0
xhigh44 n86 n87 vss rhigh w=0.5u l=9.16u b=0
xppd44 n87 n88 vss rppd w=0.5u l=88.255u b=0
xhigh45 n88 n89 vss rhigh w=0.5u l=9.16u b=0
xppd45 n89 n90 vss rppd w=0.5u l=88.255u b=0
xhigh46 n90 n91 vss rhigh w=0.5u l=9.16u b=0
xppd46 n91 n92 vss rppd w=0.5u l=88.255u b=0
xhigh47 n92 n93 vss rhigh w=0.5u l=9.16u b=0
xppd47 n93 n94 vss rppd w=0.5u l=88.255u b=0
xhigh48 n94 n95 vss rhigh w=0.5u l=9.16u b=0
xppd48 n95 n96 vss rppd w=0.5u l=88.255u b=0
xhigh49 n96 n97 vss rhigh w=0.5u l=9.16u b=0
xppd49 n97 n98 vss rppd w=0.5u l=88.255u b=0
xhigh50 n98 n99 vss rhigh w=0.5u l=9.16u b=0
xppd50 n99 n100 vss rppd w=0.5u l=88.255u b=0
xhigh51 n100 n101 vss rhigh w=0.5u l=9.16u b=0
xppd51 n101 n102 vss rppd w=0.5u l=88.255u b=0
xhigh52 n102 n103 vss rhigh w=0.5u l=9.16u b=0
xppd52 n103 b vss rppd w=0.5u l=88.255u b=0
.ends fbank_r3m9
