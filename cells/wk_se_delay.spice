.subckt wk_se_delay det en trim0 trim1 trim2 sae vdd vss

* trim select, gated by en
xgate0pa selb0 trim0 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgate0pb selb0 en vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgate0na selb0 trim0 gate0_mid vss sg13_hv_nmos w=0.3u l=0.45u
xgate0nb gate0_mid en vss vss sg13_hv_nmos w=0.3u l=0.45u
xsel0p sel0 selb0 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xsel0n sel0 selb0 vss vss sg13_hv_nmos w=0.3u l=0.45u
xgate1pa selb1 trim1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgate1pb selb1 en vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgate1na selb1 trim1 gate1_mid vss sg13_hv_nmos w=0.3u l=0.45u
xgate1nb gate1_mid en vss vss sg13_hv_nmos w=0.3u l=0.45u
xsel1p sel1 selb1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xsel1n sel1 selb1 vss vss sg13_hv_nmos w=0.3u l=0.45u
xgate2pa selb2 trim2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgate2pb selb2 en vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgate2na selb2 trim2 gate2_mid vss sg13_hv_nmos w=0.3u l=0.45u
xgate2nb gate2_mid en vss vss sg13_hv_nmos w=0.3u l=0.45u
xsel2p sel2 selb2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xsel2n sel2 selb2 vss vss sg13_hv_nmos w=0.3u l=0.45u

* stage 0, 1 unit
* unit is a long-l inverter pair, l=1.6u sets the step
xu0ap u0a det vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xu0an u0a det vss vss sg13_hv_nmos w=0.3u l=1.6u
xu0bp u0b u0a vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xu0bn u0b u0a vss vss sg13_hv_nmos w=0.3u l=1.6u
* dummy inverter matching the next unit input, so every unit sees the same load and the steps stay equal
xd0p dummy0 u0b vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xd0n dummy0 u0b vss vss sg13_hv_nmos w=0.3u l=1.6u
xm0dpa m0d u0b vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm0dpb m0d sel0 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm0dna m0d u0b m0d_mid vss sg13_hv_nmos w=0.3u l=0.45u
xm0dnb m0d_mid sel0 vss vss sg13_hv_nmos w=0.3u l=0.45u
xm0bpa m0b det vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm0bpb m0b selb0 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm0bna m0b det m0b_mid vss sg13_hv_nmos w=0.3u l=0.45u
xm0bnb m0b_mid selb0 vss vss sg13_hv_nmos w=0.3u l=0.45u
xm0opa c0 m0d vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm0opb c0 m0b vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm0ona c0 m0d m0o_mid vss sg13_hv_nmos w=0.3u l=0.45u
xm0onb m0o_mid m0b vss vss sg13_hv_nmos w=0.3u l=0.45u

* stage 1, 2 units
xu1ap u1a c0 vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xu1an u1a c0 vss vss sg13_hv_nmos w=0.3u l=1.6u
xu1bp u1b u1a vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xu1bn u1b u1a vss vss sg13_hv_nmos w=0.3u l=1.6u
xu2ap u2a u1b vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xu2an u2a u1b vss vss sg13_hv_nmos w=0.3u l=1.6u
xu2bp u2b u2a vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xu2bn u2b u2a vss vss sg13_hv_nmos w=0.3u l=1.6u
xd1p dummy1 u2b vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xd1n dummy1 u2b vss vss sg13_hv_nmos w=0.3u l=1.6u
xm1dpa m1d u2b vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm1dpb m1d sel1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm1dna m1d u2b m1d_mid vss sg13_hv_nmos w=0.3u l=0.45u
xm1dnb m1d_mid sel1 vss vss sg13_hv_nmos w=0.3u l=0.45u
xm1bpa m1b c0 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm1bpb m1b selb1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm1bna m1b c0 m1b_mid vss sg13_hv_nmos w=0.3u l=0.45u
xm1bnb m1b_mid selb1 vss vss sg13_hv_nmos w=0.3u l=0.45u
xm1opa c1 m1d vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm1opb c1 m1b vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm1ona c1 m1d m1o_mid vss sg13_hv_nmos w=0.3u l=0.45u
xm1onb m1o_mid m1b vss vss sg13_hv_nmos w=0.3u l=0.45u

* stage 2, 4 units
xu3ap u3a c1 vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xu3an u3a c1 vss vss sg13_hv_nmos w=0.3u l=1.6u
xu3bp u3b u3a vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xu3bn u3b u3a vss vss sg13_hv_nmos w=0.3u l=1.6u
xu4ap u4a u3b vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xu4an u4a u3b vss vss sg13_hv_nmos w=0.3u l=1.6u
xu4bp u4b u4a vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xu4bn u4b u4a vss vss sg13_hv_nmos w=0.3u l=1.6u
xu5ap u5a u4b vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xu5an u5a u4b vss vss sg13_hv_nmos w=0.3u l=1.6u
xu5bp u5b u5a vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xu5bn u5b u5a vss vss sg13_hv_nmos w=0.3u l=1.6u
xu6ap u6a u5b vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xu6an u6a u5b vss vss sg13_hv_nmos w=0.3u l=1.6u
xu6bp u6b u6a vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xu6bn u6b u6a vss vss sg13_hv_nmos w=0.3u l=1.6u
xd2p dummy2 u6b vdd vdd sg13_hv_pmos w=0.3u l=1.6u
xd2n dummy2 u6b vss vss sg13_hv_nmos w=0.3u l=1.6u
xm2dpa m2d u6b vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm2dpb m2d sel2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm2dna m2d u6b m2d_mid vss sg13_hv_nmos w=0.3u l=0.45u
xm2dnb m2d_mid sel2 vss vss sg13_hv_nmos w=0.3u l=0.45u
xm2bpa m2b c1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm2bpb m2b selb2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm2bna m2b c1 m2b_mid vss sg13_hv_nmos w=0.3u l=0.45u
xm2bnb m2b_mid selb2 vss vss sg13_hv_nmos w=0.3u l=0.45u
xm2opa c2 m2d vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm2opb c2 m2b vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xm2ona c2 m2d m2o_mid vss sg13_hv_nmos w=0.3u l=0.45u
xm2onb m2o_mid m2b vss vss sg13_hv_nmos w=0.3u l=0.45u

* and with det, so sae falls with det and not after the chain
xfinpa saeb det vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xfinpb saeb c2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xfinna saeb det fin_mid vss sg13_hv_nmos w=0.3u l=0.45u
xfinnb fin_mid c2 vss vss sg13_hv_nmos w=0.3u l=0.45u
* driver for 16 latch clocks, about 40 ff of wire and one control input
xdrvp sae saeb vdd vdd sg13_hv_pmos w=1.2u l=0.4u
xdrvn sae saeb vss vss sg13_hv_nmos w=0.6u l=0.45u

.ends wk_se_delay
