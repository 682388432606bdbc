.subckt chudsm vdd vss clk inp inn vrefp vrefn bit

* bias and clocks
xbias vdd vss ota1_bias ota2_bias cgm_bias
xclock clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss clock_gen

* integrators
xintegrator1 inp inn i1p i1n phi1 phi1b phi1d phi1db phi2 phi2b
+ positive_vrefp_b positive_vrefn negative_vrefp_b negative_vrefn vrefp vrefn ota1_bias cmfb1 vdd vss integrator1
xintegrator2 i1p i1n i2p i2n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ positive_vrefp_b positive_vrefn negative_vrefp_b negative_vrefn vrefp vrefn ota2_bias cmfb2 vdd vss integrator2

* quantizer and feedback
xcomparator i2p i2n phi1 bit bit_b vdd vss comparator
xdac bit bit_b phi2d vdd vss positive_vrefp_b positive_vrefn negative_vrefp_b negative_vrefn dac_drive

* estimated wire loads, clock lines across both integrators
cphi1 phi1 vss 50f ; estimate
cphi1b phi1b vss 50f ; estimate
cphi1d phi1d vss 50f ; estimate
cphi1db phi1db vss 50f ; estimate
cphi2 phi2 vss 50f ; estimate
cphi2b phi2b vss 50f ; estimate
cphi2d phi2d vss 50f ; estimate
cphi2db phi2db vss 50f ; estimate

* estimated wire loads, reference and switch-gate lines
cvrefp vrefp vss 100f ; estimate
cvrefn vrefn vss 100f ; estimate
cpositive_vrefp_b positive_vrefp_b vss 20f ; estimate
cpositive_vrefn positive_vrefn vss 20f ; estimate
cnegative_vrefp_b negative_vrefp_b vss 20f ; estimate
cnegative_vrefn negative_vrefn vss 20f ; estimate

* estimated wire loads, signal lines between stages
ci1p i1p vss 10f ; estimate
ci1n i1n vss 10f ; estimate
ci2p i2p vss 5f ; estimate
ci2n i2n vss 5f ; estimate
.ends chudsm
