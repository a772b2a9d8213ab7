.subckt wk_row_driver sel weh reh wwl rwl rwlb vdd vddh vss

* select complement
xselbn selb sel vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xselbp selb sel vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage

* level shifter to vddh
* The pull-down nMOS is wide and the cross-coupled pMOS weak and long, so the shifter
* still flips with a slow nMOS and a fast pMOS at 1.08 V.
xlsn0 selhb sel vss vss sg13_hv_nmos w=1u l=0.45u $ must overpower pmos at sf
xlsn1 selhr selb vss vss sg13_hv_nmos w=1u l=0.45u $ must overpower pmos at sf
xlsp0 selhb selhr vddh vddh sg13_hv_pmos w=0.3u l=0.8u $ weak keeper, long channel
xlsp1 selhr selhb vddh vddh sg13_hv_pmos w=0.3u l=0.8u $ weak keeper, long channel

* buffered select
xselhn selh selhb vss vss sg13_hv_nmos w=0.6u l=0.45u $ drives both nand2 gates
xselhp selh selhb vddh vddh sg13_hv_pmos w=1.2u l=0.4u $ drives both nand2 gates

* write word line, active low
xwwlp0 wwl selh vddh vddh sg13_hv_pmos w=1u l=0.4u $ 16 cell gates plus wire
xwwlp1 wwl weh vddh vddh sg13_hv_pmos w=1u l=0.4u $ closes wwl from weh
xwwln0 wwl selh wwlx vss sg13_hv_nmos w=1u l=0.45u $ series pair, 16 cell gates plus wire
xwwln1 wwlx weh vss vss sg13_hv_nmos w=1u l=0.45u $ series pair, 16 cell gates plus wire

* read gate
xgbn0 gb reh gbx vss sg13_hv_nmos w=0.6u l=0.45u $ series pair, light load
xgbn1 gbx selh vss vss sg13_hv_nmos w=0.6u l=0.45u $ series pair, light load
xgbp0 gb reh vddh vddh sg13_hv_pmos w=0.3u l=0.4u $ minimum, keeps reh load low
xgbp1 gb selh vddh vddh sg13_hv_pmos w=0.3u l=0.4u $ minimum, keeps reh load low
xgn g gb vss vss sg13_hv_nmos w=0.6u l=0.45u $ drives one nor2 input
xgp g gb vddh vddh sg13_hv_pmos w=1.2u l=0.4u $ drives one nor2 input

* break-before-make pair
* Each nor2 waits for the other output, so rwlb is low before rwl rises and rwl is low
* before rwlb rises. The late input of each series stack sits next to the output.
xrwlbn0 rwlb g vss vss sg13_hv_nmos w=1u l=0.45u $ 16 cell gates plus wire
xrwlbn1 rwlb rwl vss vss sg13_hv_nmos w=1u l=0.45u $ 16 cell gates plus wire
xrwlbp0 rwlbx g vddh vddh sg13_hv_pmos w=2u l=0.4u $ series pair, 16 cell gates plus wire
xrwlbp1 rwlb rwl rwlbx vddh sg13_hv_pmos w=2u l=0.4u $ series pair, 16 cell gates plus wire
xrwln0 rwl rwlb vss vss sg13_hv_nmos w=1u l=0.45u $ 16 cell gates plus wire
xrwln1 rwl gb vss vss sg13_hv_nmos w=1u l=0.45u $ 16 cell gates plus wire
xrwlp0 rwlx gb vddh vddh sg13_hv_pmos w=2u l=0.4u $ series pair, 16 cell gates plus wire
xrwlp1 rwl rwlb rwlx vddh sg13_hv_pmos w=2u l=0.4u $ series pair, 16 cell gates plus wire

.ends wk_row_driver
