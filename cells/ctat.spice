* ==============================================================================
* ctat.spice -- fixed part of RS and DTMOS
* ==============================================================================
.subckt ctat rsb ns vss

* RSb, 23 units of the R1 unit; with the 32 segments below tap 32 of the trim
* string it makes RS/R1 = 2.8 at code 0, for the flattest box drift
XRS1   rsb   rs2   vss rppd w=1.2u l=30u
XRS2   rs2   rs3   vss rppd w=1.2u l=30u
XRS3   rs3   rs4   vss rppd w=1.2u l=30u
XRS4   rs4   rs5   vss rppd w=1.2u l=30u
XRS5   rs5   rs6   vss rppd w=1.2u l=30u
XRS6   rs6   rs7   vss rppd w=1.2u l=30u
XRS7   rs7   rs8   vss rppd w=1.2u l=30u
XRS8   rs8   rs9   vss rppd w=1.2u l=30u
XRS9   rs9   rs10  vss rppd w=1.2u l=30u
XRS10  rs10  rs11  vss rppd w=1.2u l=30u
XRS11  rs11  rs12  vss rppd w=1.2u l=30u
XRS12  rs12  rs13  vss rppd w=1.2u l=30u
XRS13  rs13  rs14  vss rppd w=1.2u l=30u
XRS14  rs14  rs15  vss rppd w=1.2u l=30u
XRS15  rs15  rs16  vss rppd w=1.2u l=30u
XRS16  rs16  rs17  vss rppd w=1.2u l=30u
XRS17  rs17  rs18  vss rppd w=1.2u l=30u
XRS18  rs18  rs19  vss rppd w=1.2u l=30u
XRS19  rs19  rs20  vss rppd w=1.2u l=30u
XRS20  rs20  rs21  vss rppd w=1.2u l=30u
XRS21  rs21  rs22  vss rppd w=1.2u l=30u
XRS22  rs22  rs23  vss rppd w=1.2u l=30u
XRS23  rs23  ns    vss rppd w=1.2u l=30u

* DTMOS, gate, drain and n-well at vss
* 55u/2u sets the zero-slope output near 0.54 V, mid-window
XMD  vss  vss  ns   vss sg13_lv_pmos w=55u l=2u ng=1

.ends ctat
