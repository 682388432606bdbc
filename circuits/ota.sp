.subckt ota inp inn outp outn phi1 phi1b phi2 phi2b vrefp vrefn bias cmfb vdd vss

* BIAS
xmpb bias_mid bias vdd vdd sg13_lv_pmos w=7.5u l=0.5u ng=3 as=1.8p ad=1.8p ps=11.44u pd=11.44u ; three pMOS units of 2.5 uA
xmpbc bias pcascode bias_mid vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; holds the diode at the source drain voltage
xmpn nbias_source bias vdd vdd sg13_lv_pmos w=4.4u l=0.5u ng=2 as=1.496p ad=0.836p ps=10.16u pd=5.16u ; sinks at 1.1 of the tail, so a fully steered pair leaves its cascode on
xmpnc nbias pcascode nbias_source vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmnb nbias_mid nbias vss vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; sink replica, one sink finger
xmnbc nbias ncascode_top nbias_mid vss sg13_lv_nmos w=5.6u l=1u as=1.904p ad=1.904p ps=11.88u pd=11.88u ; cascode density, so the replica drains sit at the fold level
xmpe ncascode_top bias vdd vdd sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmne ncascode_top ncascode_top vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; dense diode, its excess gate voltage over xmnbc sets the fold level
xmpq pbias_drive bias vdd vdd sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; uncascoded, so the cascode bias cannot lock off
xmnq pbias_drive pbias_drive vss vss sg13_lv_nmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmnp pcascode pbias_drive vss vss sg13_lv_nmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmpd pcascode pcascode vdd vdd sg13_lv_pmos w=0.4u l=1u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; narrow diode leaves about 0.25 V across the pMOS sources

* CMFB REFERENCE
* A one-twenty-second copy of one output branch, diode connected at the controlled pMOS source,
* gives the gate voltage at which the sources carry exactly the sink less the input current. The
* switched-capacitor CMFB refers to it, so mirror errors of the sinks and of the tail do not move the
* output common mode.
xmri replica_input_source bias vdd vdd sg13_lv_pmos w=2.05u l=0.5u as=0.697p ad=0.697p ps=4.78u pd=4.78u ; half the tail over 22, the sink finger count
xmric replica_fold pcascode replica_input_source vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmrfs replica_gate_source bias vdd vdd sg13_lv_pmos w=3.3u l=2u as=1.122p ad=1.122p ps=7.28u pd=7.28u ; fixed source over 22, trimmed from 3.64 um to centre the output common mode between ff at -40 C and 125 C
xmrs replica_gate_source replica_gate vdd vdd sg13_lv_pmos w=3.64u l=1u as=1.2376p ad=1.2376p ps=7.96u pd=7.96u ; controlled source over 22
xmrsc replica_gate pcascode replica_gate_source vdd sg13_lv_pmos w=7.28u l=1u as=2.4752p ad=2.4752p ps=15.24u pd=15.24u ; cascode over 22
xmrn replica_gate ncascode_top replica_fold vss sg13_lv_nmos w=3.05u l=1u as=1.037p ad=1.037p ps=6.78u pd=6.78u ; at the density of xmnbc, so the replica drain follows nbias_mid over the corners
xmrk replica_fold nbias vss vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; sink over 22

* INPUT PAIR
* The pair bulk is on vdd, not on the tail: the body effect lifts the tail by about 0.1 V, which keeps
* the pair out of triode at fast_hot.
xmtail tail_source bias vdd vdd sg13_lv_pmos w=90u l=0.5u ng=36 as=17.85p ad=17.1p ps=109.3u pd=103.7u ; 90 uA for OTA1
xmtailc tail pcascode tail_source vdd sg13_lv_pmos w=108u l=0.5u ng=9 as=22.32p ad=22.32p ps=123.7u pd=123.7u ; keeps the tail ratio at the bias diode drain voltage
xminp foldn inp tail vdd sg13_lv_pmos w=108u l=0.5u ng=9 as=22.32p ad=22.32p ps=123.7u pd=123.7u ; gm for 30 ns linear settling at slow_cold, bulk on vdd
xminn foldp inn tail vdd sg13_lv_pmos w=108u l=0.5u ng=9 as=22.32p ad=22.32p ps=123.7u pd=123.7u

* FOLDED CASCODE
* One nMOS cascode under each output, its gate driven by a booster. Two stacked nMOS cascodes need
* about 0.45 V at 125 C, more than the 0.36 V left at the low end of the swing.
xmsfp ptopp bias vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; fixed part of the source from the bias, L of 2 um for low flicker noise
xmsp ptopp cmfb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; CMFB-controlled part, its gate area kept so that its gate leakage stays small
xmcpp outp pcascode ptopp vdd sg13_lv_pmos w=160u l=1u ng=16 as=30.2p ad=27.2p ps=191.6u pd=171.2u ; L of 1 um for output resistance at the source current of 0.6 times the tail
xmcnp outp boost_gate_p foldp vss sg13_lv_nmos w=27u l=1u ng=18 as=5.58p ad=5.13p ps=37.44u pd=33.84u ; narrow, so its gate stays inside the booster range at fast_hot
xmskp foldp nbias vss vss sg13_lv_nmos w=132u l=2u ng=22 as=26.88p ad=25.08p ps=152.96u pd=140.36u ; 22 fingers at the replica density, 1.1 times the tail, L of 2 um for output resistance

xmsfn ptopn bias vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xmsn ptopn cmfb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmcpn outn pcascode ptopn vdd sg13_lv_pmos w=160u l=1u ng=16 as=30.2p ad=27.2p ps=191.6u pd=171.2u
xmcnn outn boost_gate_n foldn vss sg13_lv_nmos w=27u l=1u ng=18 as=5.58p ad=5.13p ps=37.44u pd=33.84u
xmskn foldn nbias vss vss sg13_lv_nmos w=132u l=2u ng=22 as=26.88p ad=25.08p ps=152.96u pd=140.36u

* CASCODE BOOSTERS
* pMOS followers lift each fold node and the sink replica drain (nbias_mid) by the same 0.45 V into
* the range of an nMOS pair, which drives the cascode gate so that the fold node stays at the replica
* drain. The dense diode xmne against xmnbc sets that level just above the sink saturation voltage,
* about 0.15 V at slow_cold and 0.2 V at fast_hot, at either OTA current.
xmfollow_reference follow_reference nbias_mid vss vdd sg13_lv_pmos w=40u l=1u ng=2 as=10.2p ad=6.8p ps=61.36u pd=40.68u ; matches the side followers
xmfollow_reference_source follow_reference bias vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; one unit of 2.5 uA at L of 2 um, so its flicker current is small

xmfollow_p follow_p foldp vss vdd sg13_lv_pmos w=40u l=1u ng=2 as=10.2p ad=6.8p ps=61.36u pd=40.68u ; weak inversion, L of 1 um for low flicker noise, wide for a small shift at fast_hot
xmfollow_source_p follow_p bias vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; L of 2 um for low flicker current
xmboost_reference_p boost_mirror_p follow_reference boost_tail_p vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; four times the area of the first cut, for a quarter of its flicker noise
xmboost_input_p boost_gate_p follow_p boost_tail_p vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; L of 2 um for booster gain and low flicker noise
xmboost_mirror_p boost_mirror_p boost_mirror_p vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost_load_p boost_gate_p boost_mirror_p vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost_tail_p boost_tail_p nbias vss vss sg13_lv_nmos w=9u l=2u as=3.06p ad=3.06p ps=18.68u pd=18.68u ; one and a half sink replicas

xmfollow_n follow_n foldn vss vdd sg13_lv_pmos w=40u l=1u ng=2 as=10.2p ad=6.8p ps=61.36u pd=40.68u
xmfollow_source_n follow_n bias vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmboost_reference_n boost_mirror_n follow_reference boost_tail_n vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost_input_n boost_gate_n follow_n boost_tail_n vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost_mirror_n boost_mirror_n boost_mirror_n vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost_load_n boost_gate_n boost_mirror_n vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost_tail_n boost_tail_n nbias vss vss sg13_lv_nmos w=9u l=2u as=3.06p ad=3.06p ps=18.68u pd=18.68u

* booster compensation
* The capacitors hold the booster under the loop's closed-loop bandwidth, against the rule for gain
* boosting. Without them the booster's own noise reaches the fold node over a wide band and the
* sampled, aliased noise of the first integrator rises by 2.5 dB (note on the booster bandwidth).
xcboost_p boost_gate_p vss cap_cmim w=12.9u l=12.9u ; 0.25 pF
xcboost_n boost_gate_n vss cap_cmim w=12.9u l=12.9u

* SWITCHED-CAPACITOR CMFB
* Switches are near minimum size: charge injection from wider ones moved the output common mode
* by more than 10 mV at fast_hot.
xcsensep outp cmfb cap_cmim w=11.5u l=11.5u
xcsensen outn cmfb cap_cmim w=11.5u l=11.5u
xchighp refhighp bottom cap_cmim w=5u l=5u ; takes vrefp in phi2
xclowp reflowp bottom cap_cmim w=5u l=5u ; takes vrefn in phi2
xchighn refhighn bottom cap_cmim w=5u l=5u
xclown reflown bottom cap_cmim w=5u l=5u

* phi2 refresh
xs1 refhighp phi2b vrefp vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs2 refhighn phi2b vrefp vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs3 reflowp phi2 vrefn vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs4 reflown phi2 vrefn vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs5n bottom phi2 replica_gate vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs5p bottom phi2b replica_gate vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* phi1 connect
xs6n refhighp phi1 outp vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs6p refhighp phi1b outp vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs7n reflowp phi1 outp vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs7p reflowp phi1b outp vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs8n refhighn phi1 outn vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs8p refhighn phi1b outn vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs9n reflown phi1 outn vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs9p reflown phi1b outn vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs10n bottom phi1 cmfb vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs10p bottom phi1b cmfb vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends ota
