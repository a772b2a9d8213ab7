.subckt wk_sense rbl sae so q vdd vss

* sense inverter
* long l on both devices keeps the trip inside 0.50 to 0.55 vdd across the sf and fs corners
xsp so rbl vdd vdd sg13_hv_pmos w=2.5u l=0.7u
xsn so rbl vss vss sg13_hv_nmos w=0.3u l=1.1u

* local clocks
xcp1 saeb sae vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xcn1 saeb sae vss vss sg13_hv_nmos w=0.3u l=0.45u
xcp2 sae_local saeb vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xcn2 sae_local saeb vss vss sg13_hv_nmos w=0.3u l=0.45u

* master, open while sae is low
xmp1 mp1 so vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xmp2 mb sae_local mp1 vdd sg13_hv_pmos w=0.3u l=0.4u
xmn2 mb saeb mn1 vss sg13_hv_nmos w=0.3u l=0.45u
xmn1 mn1 so vss vss sg13_hv_nmos w=0.3u l=0.45u
xmp3 m mb vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xmn3 m mb vss vss sg13_hv_nmos w=0.3u l=0.45u
xmp4 mp4 m vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xmp5 mb saeb mp4 vdd sg13_hv_pmos w=0.3u l=0.4u
xmn5 mb sae_local mn4 vss sg13_hv_nmos w=0.3u l=0.45u
xmn4 mn4 m vss vss sg13_hv_nmos w=0.3u l=0.45u

* slave, open while sae is high
xsp1 sp1 m vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xsp2 sb saeb sp1 vdd sg13_hv_pmos w=0.3u l=0.4u
xsn2 sb sae_local sn1 vss sg13_hv_nmos w=0.3u l=0.45u
xsn1 sn1 m vss vss sg13_hv_nmos w=0.3u l=0.45u
xsp3 s sb vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xsn3 s sb vss vss sg13_hv_nmos w=0.3u l=0.45u
xsp4 sp4 s vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xsp5 sb sae_local sp4 vdd sg13_hv_pmos w=0.3u l=0.4u
xsn5 sb saeb sn4 vss sg13_hv_nmos w=0.3u l=0.45u
xsn4 sn4 s vss vss sg13_hv_nmos w=0.3u l=0.45u

* q driver
* minimum size is fast enough into 20 fF for the read access budget
xqp q sb vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xqn q sb vss vss sg13_hv_nmos w=0.3u l=0.45u

.ends wk_sense
