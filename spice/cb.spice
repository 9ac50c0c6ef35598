.subckt cb vdd vss inp inn ch chb chq chqb ib out rep
xcore vdd vss inp inn inp inn ch chb chq chqb ib out rep cb_core
.ends cb

* the booster inputs (senp, senn) have pins of their own so that the boost bench
* can open the booster loops on this netlist; cb ties them to inp and inn
.subckt cb_core vdd vss inp inn senp senn ch chb chq chqb ib out rep

* bias diode, one 1 um finger
* 25 mV of degeneration at 0.5 uA, because the drop grows with the bias cell's current and takes headroom at ff_hot
xmd ib ib sd vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrd sd vss vss rhigh w=0.5u l=15.42u

* sinks, eleven diode fingers each, since the threshold moves with finger width
xmsp inp ib ssp vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
xrsp ssp vss vss rhigh w=0.5u l=1.38u
xmsn inn ib ssn vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
xrsn ssn vss vss rhigh w=0.5u l=1.38u

* booster reference, thirty fingers at a fifth of the diode's current, so that the bridge-side level
* rises with temperature as the sinks' saturation voltage does
* long, because its threshold then falls less from ss_cold to ff_hot and the level rises less
xmnr vbr ib ref vss sg13_lv_nmos w=30u l=20u ng=30 as=6p ad=5.7p ps=44u pd=41.4u
xrx ref vss vss rhigh w=0.5u l=679.34u
xmpr vbr vbr vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* booster tail bias, one mirror finger with its degeneration
* a wide device on the same gate holds the finger's drain near 0.12 v, because with its drain on the pmos
* diode the finger's current rose 10 % from 1.08 to 1.32 v and the boosters' gain with it
xmnv cnv ib snv vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnk vbp ib cnv vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrnv snv vss vss rhigh w=0.5u l=15.42u
xrpb vdd spb vss rhigh w=0.5u l=15.42u
* long, so that the tails follow the diode over the rail
xmpb vbp vbp spb vdd sg13_lv_pmos w=1.46u l=2.5u ng=1 as=0.4964p ad=0.4964p ps=3.6u pd=3.6u

* mirror cascode bias
* a narrow diode near the mirror's length, so that the mirror's drain-source room follows its saturation
* voltage over corners, where a resistor drop grew 2.5 times from ss_cold to ff_hot with the bias current
xmnb vbc ib snb vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnb snb vss vss rhigh w=0.5u l=15.42u
xrpc vdd spc vss rhigh w=0.5u l=15.42u
xmpc vbc vbc spc vdd sg13_lv_pmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* booster load bias, one tail finger into a load finger's diode with a load finger's degeneration, so
* that the loads follow the pmos tails over corners (loads copied from ib drifted against the tails and
* left the pairs off balance at ss_cold once the loads were degenerated more)
xrpd vdd spd vss rhigh w=0.5u l=15.42u
xmpd vbl vbp spd vdd sg13_lv_pmos w=1.46u l=2.5u ng=1 as=0.4964p ad=0.4964p ps=3.6u pd=3.6u
xmld vbl vbl sld vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 60 um a finger, about 65 mV at ss_cold and 160 mV at ff_hot, which raises the load's output resistance
* about 2.8 times at ss_cold (1 + gm r at its operating point); 90 um took the load out of saturation at ff_hot
xrld sld vss vss rhigh w=0.5u l=60u

* booster p, tail of six mirror fingers (the resistor lengths hold the per-finger resistance with the
* contact ends counted), three times the pair's transconductance for three times the bandwidth, so that
* the booster's gain at the drive frequency holds the buffer's input impedance down (unity gain 14 to
* 31 MHz over the crossings with 58 degrees or more of margin)
xrtp vdd stp vss rhigh w=0.5u l=2.47u
xmtp tp vbp stp vdd sg13_lv_pmos w=8.76u l=2.5u ng=6 as=1.752p ad=1.752p ps=13.34u pd=13.34u
* pair sized for a source-gate drop above the cascode's gate-source drop, three 2 um fingers at the
* tail's current density
* each pair sits in a well of its own on its common source, because with the wells on vdd the pair's
* drop rose 33 mV over the rail at ss_cold and moved the pair's drain-source room and gain with it
xmip bop senp tp tp sg13_lv_pmos w=6u l=1u ng=3 as=1.2p ad=1.2p ps=9.2u pd=9.2u
* only the output side is loaded, so that the reference side never runs out of headroom
* half width, for an offset near nkT/q ln 2 that lifts the bridge side as the sinks' saturation voltage rises
* with temperature (26 mV at ss_cold, 33 mV at tt and 47 mV at ff_hot against a pair of equal widths)
xmrp vss ref tp tp sg13_lv_pmos w=3u l=1u ng=3 as=0.6p ad=0.6p ps=4.7u pd=4.7u
* load, three fingers of the load diode at half the tail, so that the pair stays near balance at every corner
* no load resistor, since the 1600 um rhigh load put about 75 fF (kit model) on the booster output and held
* the booster loop's pole near 290 khz at ss_cold
xmlp bop vbl slp vss sg13_lv_nmos w=3u l=1u ng=3 as=0.6p ad=0.6p ps=4.7u pd=4.7u
xrslp slp vss vss rhigh w=0.5u l=19.92u

* booster n
xrtn vdd stn vss rhigh w=0.5u l=2.47u
xmtn tn vbp stn vdd sg13_lv_pmos w=8.76u l=2.5u ng=6 as=1.752p ad=1.752p ps=13.34u pd=13.34u
xmin bon senn tn tn sg13_lv_pmos w=6u l=1u ng=3 as=1.2p ad=1.2p ps=9.2u pd=9.2u
xmrn vss ref tn tn sg13_lv_pmos w=3u l=1u ng=3 as=0.6p ad=0.6p ps=4.7u pd=4.7u
xmln bon vbl sln vss sg13_lv_nmos w=3u l=1u ng=3 as=0.6p ad=0.6p ps=4.7u pd=4.7u
xrsln sln vss vss rhigh w=0.5u l=19.92u

* gate chopper, long transmission gates because short switches are off at the cascode gate level at ss and 1.08 V
xmgpa bop ch ga vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgpap bop chb ga vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgnb bon ch gb vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgnbp bon chb gb vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgpb bop chb gb vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgpbp bop ch gb vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgna bon chb ga vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgnap bon ch ga vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ch1, below 0.5 kohm at ss and 1.08 V, inside the booster loops
xmcpa inp ch sa vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcnb inn ch sb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcpb inp chb sb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcna inn chb sa vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* boosted cascodes, wide for a gate level the boosters can reach at ss
* 0.5 um long for less gate capacitance on the booster outputs and more drain-source room for the pairs
xmka dio ga sa vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmkb out gb sb vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* mirror, 1.25 um long, a source-gate drop that holds mirror and cascode in saturation at ff
* light degeneration, about 45 mV at ff_hot, to leave the output cascode room at the top of the vc1 window
xrm1 vdd s1 vss rhigh w=0.5u l=1.38u
xmp1 m1 dio s1 vdd sg13_lv_pmos w=8u l=1.25u ng=11 as=1.6291p ad=1.6291p ps=13.2073u pd=13.2073u
xrm2 vdd s2 vss rhigh w=0.5u l=1.38u
xmp2 m2 dio s2 vdd sg13_lv_pmos w=8u l=1.25u ng=11 as=1.6291p ad=1.6291p ps=13.2073u pd=13.2073u

* ch2 swaps the mirror devices between the diode and the output, at a node high enough for short pmos switches
xmq1x m1 chqb pa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq2o m2 chqb pb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq1o m1 chq pb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq2x m2 chq pa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror cascodes, wide for a low saturation voltage
xmkx dio vbc pa vdd sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmko out vbc pb vdd sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* replica of dio, the level that the loop locks vc1 to (the ring's mid-window level follows it), so that the
* output conductance sees no drift of vc1 - dio with the supply
* two sink fingers, each under a one-finger copy of a cascode at its length, one on ga and one on gb so that both booster
* loads stay equal; the cascodes hold the sinks' drains near the bridge level as on the real sinks, where
* an uncascoded copy at 0.5 to 0.8 v drew 23 % more and rose 16 % against the sinks' 10 % from 1.08 to 1.32 v
xrs1 srs1 vss vss rhigh w=0.5u l=16.17u
xms1 drs1 ib srs1 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk1 rep ga drs1 vss sg13_lv_nmos w=1.818u l=0.5u ng=1 as=0.618p ad=0.618p ps=4.32u pd=4.32u
xrs2 srs2 vss vss rhigh w=0.5u l=16.17u
xms2 drs2 ib srs2 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk2 rep gb drs2 vss sg13_lv_nmos w=1.818u l=0.5u ng=1 as=0.618p ad=0.618p ps=4.32u pd=4.32u
* two mirror fingers at the two sink fingers' current, with two fingers' share of the mirror's degeneration
* (the resistor lengths hold the per-finger resistance with the contact ends counted), body at vdd as on the mirror
xrr vdd srr vss rhigh w=0.5u l=8.04u
xmr rep rep srr vdd sg13_lv_pmos w=1.4546u l=1.25u ng=2 as=0.2909p ad=0.2909p ps=2.4u pd=2.4u

* estimated wire loads
cwire_inp inp vss 5f
cwire_inn inn vss 5f
cwire_ga ga vss 3f
cwire_gb gb vss 3f
cwire_dio dio vss 5f
cwire_out out vss 5f
cwire_rep rep vss 2f

.ends cb_core
