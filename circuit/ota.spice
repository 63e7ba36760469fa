* fully differential folded-cascode ota

.subckt ota inp inn outp outn cmc vbn vbp vbcn vbcp vdd vss

* input pair
* l=1u keeps the folded nodes resistive enough for 60 dB, and the width buys gm in weak inversion
xinp foldn inp tail vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xinn foldp inn tail vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* tail, 76 uA at typical
* the tail takes two thirds of the top current, so the pair's gm grows against the noise of the
* top sources and sinks for the same supply current. A full tail step then starves one cascode
* while the ota slews.
* every vbn device uses 15 um fingers because the model's current per width changes with finger width
xtail tail vbn vss vss sg13_lv_nmos w=315u l=6u ng=21 as=62.1p ad=62.1p ps=338.3u pd=338.3u

* top sources, 60 uA each, wide for a low saturation voltage at 85 C
xtopp foldp vbp vdd vdd sg13_lv_pmos w=384u l=2u ng=16 as=80.2p ad=73p ps=438.7u pd=390.1u
xtopn foldn vbp vdd vdd sg13_lv_pmos w=384u l=2u ng=16 as=80.2p ad=73p ps=438.7u pd=390.1u

* cascodes, 20 uA each
xpcp outp vbcp foldp vdd sg13_lv_pmos w=128u l=1u ng=8 as=29.1p ad=24.3p ps=163.6u pd=131u
xpcn outn vbcp foldn vdd sg13_lv_pmos w=128u l=1u ng=8 as=29.1p ad=24.3p ps=163.6u pd=131u

* regulated nmos cascodes
* the lv nmos stops near 33 in gm/gds at any length, so each cascode gate is driven by its own
* amplifier that holds the sink drain on sinkref. With about 20 of amplifier gain the cascode
* can be short, so the amplifier drives only a small gate.
xncp outp gatep sinkp vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xncn outn gaten sinkn vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* sink drain reference, 3.6 uA at typical
* a follower at the current density of a 30 um x 3 um cascode finger puts sinkref where a plain
* vbcn cascode would hold the sink drain, so the sink keeps its saturation margin at every corner
xsfol vdd vbcn sinkref vss sg13_lv_nmos w=15u l=3u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xssnk sinkref vbn vss vss sg13_lv_nmos w=15u l=6u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u

* cascode amplifiers, 4 uA each
* pmos inputs because the sink drains sit 0.14 to 0.25 V above vss
xbtp boostp vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xbip gatep sinkp boostp vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbrp mirrorp sinkref boostp vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbdp mirrorp mirrorp vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbop gatep mirrorp vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* about 40 fF on the cascode gate takes the local loop from 56 to 40 MHz and 57 to 63 deg,
* still above the 27 MHz crossing of the main loops
xccp gatep vss cap_cmim w=5u l=5u

xbtn boostn vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xbin gaten sinkn boostn vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbrn mirrorn sinkref boostn vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbdn mirrorn mirrorn vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbon gaten mirrorn vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xccn gaten vss cap_cmim w=5u l=5u

* sinks, 7 uA on vbn and 13 uA on cmc
* long vbn sinks because the lv nmos reaches only about 30 in gm/gds
* the cmc share carries most of the sink current, because every current error between the ota
* and the bias replicas moves the output common mode by that error over the gm of this share.
* Its gate, 15 um x 2 um a side, puts about 0.34 pF on cmc against 0.68 pF of sense capacitors.
xsbp sinkp vbn vss vss sg13_lv_nmos w=30u l=6u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
xscp sinkp cmc vss vss sg13_lv_nmos w=15u l=2u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xsbn sinkn vbn vss vss sg13_lv_nmos w=30u l=6u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
xscn sinkn cmc vss vss sg13_lv_nmos w=15u l=2u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u

.ends ota
