.subckt wk_control clk en we a0 a1 a2 a3 sae rwlr wwlr ag0 ag1 ag2 ag3 agb0 agb1 agb2 agb3 acc weh reh pchb wbe vdd vddh vss

* pin gates with en
* Each pin meets en first in a nand2, so a floating pin draws no current while en is low.
xclkgn0 clkb clk clkgs vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xclkgn1 clkgs en vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xclkgp0 clkb clk vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xclkgp1 clkb en vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xwegn0 web we wegs vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xwegn1 wegs en vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xwegp0 web we vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xwegp1 web en vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xa0gn0 anb0 a0 a0gs vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xa0gn1 a0gs en vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xa0gp0 anb0 a0 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xa0gp1 anb0 en vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xa1gn0 anb1 a1 a1gs vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xa1gn1 a1gs en vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xa1gp0 anb1 a1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xa1gp1 anb1 en vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xa2gn0 anb2 a2 a2gs vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xa2gn1 a2gs en vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xa2gp0 anb2 a2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xa2gp1 anb2 en vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xa3gn0 anb3 a3 a3gs vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xa3gn1 a3gs en vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xa3gp0 anb3 a3 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xa3gp1 anb3 en vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage

* decoder enable
xaccn acc clkb vss vss sg13_hv_nmos w=1u l=0.45u $ 10 nand3 loads plus wire
xaccp acc clkb vdd vdd sg13_hv_pmos w=2u l=0.4u $ 10 nand3 loads plus wire

* address true and complement
xag0n ag0 anb0 vss vss sg13_hv_nmos w=0.6u l=0.45u $ nand3 loads plus wire
xag0p ag0 anb0 vdd vdd sg13_hv_pmos w=1.2u l=0.4u $ nand3 loads plus wire
xan0n an0 anb0 vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xan0p an0 anb0 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xagb0n agb0 an0 vss vss sg13_hv_nmos w=0.6u l=0.45u $ nand3 loads plus wire
xagb0p agb0 an0 vdd vdd sg13_hv_pmos w=1.2u l=0.4u $ nand3 loads plus wire
xag1n ag1 anb1 vss vss sg13_hv_nmos w=0.6u l=0.45u $ nand3 loads plus wire
xag1p ag1 anb1 vdd vdd sg13_hv_pmos w=1.2u l=0.4u $ nand3 loads plus wire
xan1n an1 anb1 vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xan1p an1 anb1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xagb1n agb1 an1 vss vss sg13_hv_nmos w=0.6u l=0.45u $ nand3 loads plus wire
xagb1p agb1 an1 vdd vdd sg13_hv_pmos w=1.2u l=0.4u $ nand3 loads plus wire
xag2n ag2 anb2 vss vss sg13_hv_nmos w=0.6u l=0.45u $ nand3 loads plus wire
xag2p ag2 anb2 vdd vdd sg13_hv_pmos w=1.2u l=0.4u $ nand3 loads plus wire
xan2n an2 anb2 vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xan2p an2 anb2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xagb2n agb2 an2 vss vss sg13_hv_nmos w=0.6u l=0.45u $ nand3 loads plus wire
xagb2p agb2 an2 vdd vdd sg13_hv_pmos w=1.2u l=0.4u $ nand3 loads plus wire
xag3n ag3 anb3 vss vss sg13_hv_nmos w=0.6u l=0.45u $ nand3 loads plus wire
xag3p ag3 anb3 vdd vdd sg13_hv_pmos w=1.2u l=0.4u $ nand3 loads plus wire
xan3n an3 anb3 vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xan3p an3 anb3 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xagb3n agb3 an3 vss vss sg13_hv_nmos w=0.6u l=0.45u $ nand3 loads plus wire
xagb3p agb3 an3 vdd vdd sg13_hv_pmos w=1.2u l=0.4u $ nand3 loads plus wire

* gated write enable
xwegn weg web vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xwegp weg web vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage

* write strobe, clk and we
xwrn0 wr clkb vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xwrn1 wr web vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xwrp0 wrx web vdd vdd sg13_hv_pmos w=0.6u l=0.4u $ series pair, drives level shifter
xwrp1 wr clkb wrx vdd sg13_hv_pmos w=0.6u l=0.4u $ series pair, drives level shifter
xwrbn wrb wr vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xwrbp wrb wr vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage

* write bitline enable, wr or the dummy write word line not yet closed
* The bitlines may return to vdd only once wwlr, loaded like a row, has risen well past
* vdd - |vtp|. The detector's pmos is strong and its nmos long, so it trips high.
xwdp wopen wwlr vdd vdd sg13_hv_pmos w=1u l=0.4u $ trip high, past vdd - |vtp|
xwdn wopen wwlr vss vss sg13_hv_nmos w=0.3u l=1.5u $ trip high, past vdd - |vtp|
xwcn wclosed wopen vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xwcp wclosed wopen vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xwben0 wbe wrb wbex vss sg13_hv_nmos w=1u l=0.45u $ series pair, 16 write drivers plus wire
xwben1 wbex wclosed vss vss sg13_hv_nmos w=1u l=0.45u $ series pair, 16 write drivers plus wire
xwbep0 wbe wrb vdd vdd sg13_hv_pmos w=1u l=0.4u $ 16 write drivers plus wire
xwbep1 wbe wclosed vdd vdd sg13_hv_pmos w=1u l=0.4u $ 16 write drivers plus wire

* read strobe, clk and not we
xrdn0 rd clkb vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrdn1 rd weg vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrdp0 rdx weg vdd vdd sg13_hv_pmos w=0.6u l=0.4u $ series pair
xrdp1 rd clkb rdx vdd sg13_hv_pmos w=0.6u l=0.4u $ series pair

* read enable, rd and not sae
xrsn0 rs clkb vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrsn1 rs weg vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrsn2 rs sae vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrsp0 rsx0 weg vdd vdd sg13_hv_pmos w=0.9u l=0.4u $ series stack, drives level shifter
xrsp1 rsx1 sae rsx0 vdd sg13_hv_pmos w=0.9u l=0.4u $ series stack, drives level shifter
xrsp2 rs clkb rsx1 vdd sg13_hv_pmos w=0.9u l=0.4u $ series stack, drives level shifter
xrsbn rsb rs vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrsbp rsb rs vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage

* weh level shifter and buffer
xwlsn0 wlsb wr vss vss sg13_hv_nmos w=1u l=0.45u $ must overpower pmos at sf
xwlsn1 wls wrb vss vss sg13_hv_nmos w=1u l=0.45u $ must overpower pmos at sf
xwlsp0 wlsb wls vddh vddh sg13_hv_pmos w=0.3u l=0.8u $ weak keeper, long channel
xwlsp1 wls wlsb vddh vddh sg13_hv_pmos w=0.3u l=0.8u $ weak keeper, long channel
xwlsin wlsi wls vss vss sg13_hv_nmos w=0.6u l=0.45u $ drives the output stage
xwlsip wlsi wls vddh vddh sg13_hv_pmos w=1.2u l=0.4u $ drives the output stage
xwehn weh wlsi vss vss sg13_hv_nmos w=2u l=0.45u $ 17 row drivers plus wire
xwehp weh wlsi vddh vddh sg13_hv_pmos w=4u l=0.4u $ 17 row drivers plus wire

* reh level shifter and buffer
xrlsn0 rlsb rs vss vss sg13_hv_nmos w=1u l=0.45u $ must overpower pmos at sf
xrlsn1 rls rsb vss vss sg13_hv_nmos w=1u l=0.45u $ must overpower pmos at sf
xrlsp0 rlsb rls vddh vddh sg13_hv_pmos w=0.3u l=0.8u $ weak keeper, long channel
xrlsp1 rls rlsb vddh vddh sg13_hv_pmos w=0.3u l=0.8u $ weak keeper, long channel
xrlsin rlsi rls vss vss sg13_hv_nmos w=0.6u l=0.45u $ drives the output stage
xrlsip rlsi rls vddh vddh sg13_hv_pmos w=1.2u l=0.4u $ drives the output stage
xrehn reh rlsi vss vss sg13_hv_nmos w=2u l=0.45u $ 17 row drivers plus wire
xrehp reh rlsi vddh vddh sg13_hv_pmos w=4u l=0.4u $ 17 row drivers plus wire

* precharge control, rd or rwlr
* rwlr swings to vddh. It only drives gates here, and a vddh high on a vdd pmos gate
* just turns the pmos off harder.
xpcn0 pc rd vss vss sg13_hv_nmos w=0.5u l=0.45u $ drives the output stage
xpcn1 pc rwlr vss vss sg13_hv_nmos w=0.5u l=0.45u $ drives the output stage
xpcp0 pcx rd vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives the output stage
xpcp1 pc rwlr pcx vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives the output stage
xpchbn pchb pc vss vss sg13_hv_nmos w=1.5u l=0.45u $ 17 precharge gates plus wire
xpchbp pchb pc vdd vdd sg13_hv_pmos w=3u l=0.4u $ 17 precharge gates plus wire

.ends wk_control
