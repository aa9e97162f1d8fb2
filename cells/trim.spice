* ==============================================================================
* trim.spice -- tapped trim string and two-level tap mux
* ==============================================================================
.subckt trim vtop vref rsb t32 coarse_n0 coarse_n1 coarse_n2 coarse_n3 coarse_n4 coarse_n5 coarse_n6 coarse_n7 fine_n0 fine_n1 fine_n2 fine_n3 fine_n4 fine_n5 fine_n6 fine_n7 vss

* string, 64 segments of 1.03 kOhm from vtop down to tap 0, the top of RSb
* 1.2u wide like the RS units, 4.5u long for 1028 Ohm with both contacts, so a
* step moves the slope by about 3 uV/C and the range covers the ff, wcs crossing
XRT64  vtop  t63  vss rppd w=1.2u l=4.5u
XRT63  t63   t62  vss rppd w=1.2u l=4.5u
XRT62  t62   t61  vss rppd w=1.2u l=4.5u
XRT61  t61   t60  vss rppd w=1.2u l=4.5u
XRT60  t60   t59  vss rppd w=1.2u l=4.5u
XRT59  t59   t58  vss rppd w=1.2u l=4.5u
XRT58  t58   t57  vss rppd w=1.2u l=4.5u
XRT57  t57   t56  vss rppd w=1.2u l=4.5u
XRT56  t56   t55  vss rppd w=1.2u l=4.5u
XRT55  t55   t54  vss rppd w=1.2u l=4.5u
XRT54  t54   t53  vss rppd w=1.2u l=4.5u
XRT53  t53   t52  vss rppd w=1.2u l=4.5u
XRT52  t52   t51  vss rppd w=1.2u l=4.5u
XRT51  t51   t50  vss rppd w=1.2u l=4.5u
XRT50  t50   t49  vss rppd w=1.2u l=4.5u
XRT49  t49   t48  vss rppd w=1.2u l=4.5u
XRT48  t48   t47  vss rppd w=1.2u l=4.5u
XRT47  t47   t46  vss rppd w=1.2u l=4.5u
XRT46  t46   t45  vss rppd w=1.2u l=4.5u
XRT45  t45   t44  vss rppd w=1.2u l=4.5u
XRT44  t44   t43  vss rppd w=1.2u l=4.5u
XRT43  t43   t42  vss rppd w=1.2u l=4.5u
XRT42  t42   t41  vss rppd w=1.2u l=4.5u
XRT41  t41   t40  vss rppd w=1.2u l=4.5u
XRT40  t40   t39  vss rppd w=1.2u l=4.5u
XRT39  t39   t38  vss rppd w=1.2u l=4.5u
XRT38  t38   t37  vss rppd w=1.2u l=4.5u
XRT37  t37   t36  vss rppd w=1.2u l=4.5u
XRT36  t36   t35  vss rppd w=1.2u l=4.5u
XRT35  t35   t34  vss rppd w=1.2u l=4.5u
XRT34  t34   t33  vss rppd w=1.2u l=4.5u
XRT33  t33   t32  vss rppd w=1.2u l=4.5u
XRT32  t32   t31  vss rppd w=1.2u l=4.5u
XRT31  t31   t30  vss rppd w=1.2u l=4.5u
XRT30  t30   t29  vss rppd w=1.2u l=4.5u
XRT29  t29   t28  vss rppd w=1.2u l=4.5u
XRT28  t28   t27  vss rppd w=1.2u l=4.5u
XRT27  t27   t26  vss rppd w=1.2u l=4.5u
XRT26  t26   t25  vss rppd w=1.2u l=4.5u
XRT25  t25   t24  vss rppd w=1.2u l=4.5u
XRT24  t24   t23  vss rppd w=1.2u l=4.5u
XRT23  t23   t22  vss rppd w=1.2u l=4.5u
XRT22  t22   t21  vss rppd w=1.2u l=4.5u
XRT21  t21   t20  vss rppd w=1.2u l=4.5u
XRT20  t20   t19  vss rppd w=1.2u l=4.5u
XRT19  t19   t18  vss rppd w=1.2u l=4.5u
XRT18  t18   t17  vss rppd w=1.2u l=4.5u
XRT17  t17   t16  vss rppd w=1.2u l=4.5u
XRT16  t16   t15  vss rppd w=1.2u l=4.5u
XRT15  t15   t14  vss rppd w=1.2u l=4.5u
XRT14  t14   t13  vss rppd w=1.2u l=4.5u
XRT13  t13   t12  vss rppd w=1.2u l=4.5u
XRT12  t12   t11  vss rppd w=1.2u l=4.5u
XRT11  t11   t10  vss rppd w=1.2u l=4.5u
XRT10  t10   t9   vss rppd w=1.2u l=4.5u
XRT9   t9    t8   vss rppd w=1.2u l=4.5u
XRT8   t8    t7   vss rppd w=1.2u l=4.5u
XRT7   t7    t6   vss rppd w=1.2u l=4.5u
XRT6   t6    t5   vss rppd w=1.2u l=4.5u
XRT5   t5    t4   vss rppd w=1.2u l=4.5u
XRT4   t4    t3   vss rppd w=1.2u l=4.5u
XRT3   t3    t2   vss rppd w=1.2u l=4.5u
XRT2   t2    t1   vss rppd w=1.2u l=4.5u
XRT1   t1    rsb  vss rppd w=1.2u l=4.5u


* fine switches, one per tap, gate shared by the same tap of every group
* PMOS alone, because at 0.9 V the NMOS of a gate pair is off near 0.55 V
* 4u/0.3u gives about 19 kOhm at ss, -40 C and VSG 0.55 V
XF00  group0 fine_n0 rsb vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF01  group0 fine_n1 t1  vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF02  group0 fine_n2 t2  vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF03  group0 fine_n3 t3  vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF04  group0 fine_n4 t4  vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF05  group0 fine_n5 t5  vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF06  group0 fine_n6 t6  vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF07  group0 fine_n7 t7  vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF10  group1 fine_n0 t8  vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF11  group1 fine_n1 t9  vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF12  group1 fine_n2 t10 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF13  group1 fine_n3 t11 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF14  group1 fine_n4 t12 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF15  group1 fine_n5 t13 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF16  group1 fine_n6 t14 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF17  group1 fine_n7 t15 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF20  group2 fine_n0 t16 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF21  group2 fine_n1 t17 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF22  group2 fine_n2 t18 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF23  group2 fine_n3 t19 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF24  group2 fine_n4 t20 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF25  group2 fine_n5 t21 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF26  group2 fine_n6 t22 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF27  group2 fine_n7 t23 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF30  group3 fine_n0 t24 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF31  group3 fine_n1 t25 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF32  group3 fine_n2 t26 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF33  group3 fine_n3 t27 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF34  group3 fine_n4 t28 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF35  group3 fine_n5 t29 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF36  group3 fine_n6 t30 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF37  group3 fine_n7 t31 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF40  group4 fine_n0 t32 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF41  group4 fine_n1 t33 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF42  group4 fine_n2 t34 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF43  group4 fine_n3 t35 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF44  group4 fine_n4 t36 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF45  group4 fine_n5 t37 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF46  group4 fine_n6 t38 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF47  group4 fine_n7 t39 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF50  group5 fine_n0 t40 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF51  group5 fine_n1 t41 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF52  group5 fine_n2 t42 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF53  group5 fine_n3 t43 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF54  group5 fine_n4 t44 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF55  group5 fine_n5 t45 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF56  group5 fine_n6 t46 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF57  group5 fine_n7 t47 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF60  group6 fine_n0 t48 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF61  group6 fine_n1 t49 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF62  group6 fine_n2 t50 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF63  group6 fine_n3 t51 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF64  group6 fine_n4 t52 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF65  group6 fine_n5 t53 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF66  group6 fine_n6 t54 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF67  group6 fine_n7 t55 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF70  group7 fine_n0 t56 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF71  group7 fine_n1 t57 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF72  group7 fine_n2 t58 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF73  group7 fine_n3 t59 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF74  group7 fine_n4 t60 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF75  group7 fine_n5 t61 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF76  group7 fine_n6 t62 vtop sg13_lv_pmos w=4u l=0.3u ng=1
XF77  group7 fine_n7 t63 vtop sg13_lv_pmos w=4u l=0.3u ng=1

* coarse switches, group node to the output
* 8u/0.3u keeps two switches in series under 30 kOhm at slow_cold
XC0   vref   coarse_n0 group0 vtop sg13_lv_pmos w=8u l=0.3u ng=1
XC1   vref   coarse_n1 group1 vtop sg13_lv_pmos w=8u l=0.3u ng=1
XC2   vref   coarse_n2 group2 vtop sg13_lv_pmos w=8u l=0.3u ng=1
XC3   vref   coarse_n3 group3 vtop sg13_lv_pmos w=8u l=0.3u ng=1
XC4   vref   coarse_n4 group4 vtop sg13_lv_pmos w=8u l=0.3u ng=1
XC5   vref   coarse_n5 group5 vtop sg13_lv_pmos w=8u l=0.3u ng=1
XC6   vref   coarse_n6 group6 vtop sg13_lv_pmos w=8u l=0.3u ng=1
XC7   vref   coarse_n7 group7 vtop sg13_lv_pmos w=8u l=0.3u ng=1

.ends trim
