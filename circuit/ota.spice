* fully differential folded-cascode ota

.subckt ota inp inn outp outn cmc vbn vbp vbcn vbcp vdd vss

* input pair
* l=1u keeps the folded nodes resistive enough for 60 dB, and the width buys gm in weak inversion
xinp foldn inp tail vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xinn foldp inn tail vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* tail, 80 uA
* every vbn device uses 15 um fingers because the model's current per width changes with finger width
xtail tail vbn vss vss sg13_lv_nmos w=240u l=6u ng=16 as=50.1p ad=45.6p ps=276.7u pd=246.1u

* top sources, 80 uA each, wide for a low saturation voltage at 85 C
xtopp foldp vbp vdd vdd sg13_lv_pmos w=384u l=2u ng=16 as=80.2p ad=73p ps=438.7u pd=390.1u
xtopn foldn vbp vdd vdd sg13_lv_pmos w=384u l=2u ng=16 as=80.2p ad=73p ps=438.7u pd=390.1u

* cascodes, 40 uA each
xpcp outp vbcp foldp vdd sg13_lv_pmos w=128u l=1u ng=8 as=29.1p ad=24.3p ps=163.6u pd=131u
xpcn outn vbcp foldn vdd sg13_lv_pmos w=128u l=1u ng=8 as=29.1p ad=24.3p ps=163.6u pd=131u
xncp outp vbcn sinkp vss sg13_lv_nmos w=120u l=3u ng=4 as=31.8p ad=22.8p ps=182.1u pd=121.5u
xncn outn vbcn sinkn vss sg13_lv_nmos w=120u l=3u ng=4 as=31.8p ad=22.8p ps=182.1u pd=121.5u

* sinks, 30 uA on vbn and 10 uA on cmc
* long sinks and cascodes because the lv nmos reaches only about 30 in gm/gds
* the cmc share is small and short so that its gate capacitance stays below the sense capacitors
xsbp sinkp vbn vss vss sg13_lv_nmos w=90u l=6u ng=6 as=21.6p ad=17.1p ps=122.9u pd=92.28u
xscp sinkp cmc vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsbn sinkn vbn vss vss sg13_lv_nmos w=90u l=6u ng=6 as=21.6p ad=17.1p ps=122.9u pd=92.28u
xscn sinkn cmc vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* wire loads
xcwfp foldp vss cparasitic c=20f
xcwfn foldn vss cparasitic c=20f
xcwop outp vss cparasitic c=30f
xcwon outn vss cparasitic c=30f
xcwt tail vss cparasitic c=10f
xcwc cmc vss cparasitic c=15f

.ends ota
