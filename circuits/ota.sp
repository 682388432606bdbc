.subckt ota inp inn outp outn phi1 phi1b phi2 phi2b vrefp vrefn bias cmfb vdd vss

* BIAS
xmpb bias_mid bias vdd vdd sg13_lv_pmos w=7.5u l=0.5u ng=3 as=1.8p ad=1.8p ps=11.44u pd=11.44u ; three pMOS units of 2.5 uA
xmpbc bias pcascode bias_mid vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; holds the diode at the source drain voltage
xmpn nbias_source bias vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmpnc nbias pcascode nbias_source vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmnb nbias_mid nbias vss vss sg13_lv_nmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u ; two sink fingers
xmnbc nbias ncascode_mid nbias_mid vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; holds the diode at the sink drain voltage
xmpc ncascode_top bias vdd vdd sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xra ncascode_top ncascode_mid vss rppd w=0.5u l=80u ; drain voltage of the stacked cascode
xmnd ncascode_mid ncascode_mid ncascode_source vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode replica
xrb ncascode_source vss vss rppd w=0.5u l=60u ; drain voltage of the sink, kept low for headroom at fast_hot
xmpq pbias_drive bias vdd vdd sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; uncascoded, so the cascode bias cannot lock off
xmnq pbias_drive pbias_drive vss vss sg13_lv_nmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmnp pcascode pbias_drive vss vss sg13_lv_nmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmpd pcascode pcascode vdd vdd sg13_lv_pmos w=0.4u l=1u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; narrow diode leaves about 0.2 V across the pMOS source

* INPUT PAIR
xmtail tail_source bias vdd vdd sg13_lv_pmos w=90u l=0.5u ng=36 as=17.85p ad=17.1p ps=109.3u pd=103.7u ; 90 uA for OTA1
xmtailc tail pcascode tail_source vdd sg13_lv_pmos w=108u l=0.5u ng=9 as=22.32p ad=22.32p ps=123.7u pd=123.7u ; keeps the tail ratio at the bias diode drain voltage
xminp foldn inp tail tail sg13_lv_pmos w=108u l=0.5u ng=9 as=22.32p ad=22.32p ps=123.7u pd=123.7u ; gm for 30 ns linear settling at slow_cold
xminn foldp inn tail tail sg13_lv_pmos w=108u l=0.5u ng=9 as=22.32p ad=22.32p ps=123.7u pd=123.7u

* FOLDED CASCODE
xmsp ptopp cmfb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u ; whole branch under common-mode control
xmcpp outp pcascode ptopp vdd sg13_lv_pmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xmcnp outp ncascode_top foldp vss sg13_lv_nmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xmc2p foldp ncascode_mid lowp vss sg13_lv_nmos w=128u l=0.5u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u ; stacked cascode, the nMOS alone gives too little gain
xmskp lowp nbias vss vss sg13_lv_nmos w=238u l=1u ng=34 as=47.32p ad=45.22p ps=265.5u pd=250.9u

xmsn ptopn cmfb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
xmcpn outn pcascode ptopn vdd sg13_lv_pmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xmcnn outn ncascode_top foldn vss sg13_lv_nmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xmc2n foldn ncascode_mid lown vss sg13_lv_nmos w=128u l=0.5u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u
xmskn lown nbias vss vss sg13_lv_nmos w=238u l=1u ng=34 as=47.32p ad=45.22p ps=265.5u pd=250.9u

* SWITCHED-CAPACITOR CMFB
xcsensep outp cmfb cap_cmim w=10u l=10u
xcsensen outn cmfb cap_cmim w=10u l=10u
xchighp refhighp bottom cap_cmim w=5u l=5u ; takes vrefp in phi2
xclowp reflowp bottom cap_cmim w=5u l=5u ; takes vrefn in phi2
xchighn refhighn bottom cap_cmim w=5u l=5u
xclown reflown bottom cap_cmim w=5u l=5u

* phi2 refresh
xs1 refhighp phi2b vrefp vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 refhighn phi2b vrefp vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3 reflowp phi2 vrefn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4 reflown phi2 vrefn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs5n bottom phi2 bias vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs5p bottom phi2b bias vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* phi1 connect
xs6n refhighp phi1 outp vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs6p refhighp phi1b outp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs7n reflowp phi1 outp vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs7p reflowp phi1b outp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs8n refhighn phi1 outn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs8p refhighn phi1b outn vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs9n reflown phi1 outn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs9p reflown phi1b outn vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs10n bottom phi1 cmfb vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs10p bottom phi1b cmfb vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends ota
