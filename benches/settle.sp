imacyc MDAC settling: amplify error 32 ns into P2 and hold error at the fall of P1E

* Supplies, references and input through their source impedances
vdda vdda 0 {vdd}
vss vss 0 0
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 50
crp vrefp 0 20p
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 50
crn vrefn 0 20p
vcms vcm_src 0 {vcm}
rcm vcm_src vcm 50
ccm vcm 0 20p
vcmis vcmi_src 0 {vcmi}
rcmi vcmi_src vcmi 50
ccmi vcmi 0 20p
* 0.52 V differential gives decisions +1 +1 -1 +1 and amplify steps near 0.5 V both ways
vinps vinp_src 0 {vcm + 0.26}
rcolp vinp_src vinp 5k
ccolp vinp 0 1p
vinns vinn_src 0 {vcm - 0.26}
rcoln vinn_src vinn 5k
ccoln vinn 0 1p
vpd pd 0 pwl(0 {vdd} 5.000n {vdd} 5.200n 0)

* Switch lines, 0.2 ns edges. One phase can be stretched by ext from tx on, to find its settled value.
.param ext=0 tx=1
.func sh(t) {t + (t >= tx ? ext : 0)}
vrst rst 0 pwl(0 0 {sh(26.500n)} 0 {sh(26.700n)} {vdd} {sh(66.667n)} {vdd} {sh(66.867n)} 0 {sh(68.167n)} 0 {sh(68.367n)} {vdd} {sh(108.333n)} {vdd} {sh(108.533n)} 0 {sh(109.833n)} 0 {sh(110.033n)} {vdd} {sh(150.000n)} {vdd} {sh(150.200n)} 0 {sh(151.500n)} 0 {sh(151.700n)} {vdd} {sh(191.667n)} {vdd} {sh(191.867n)} 0 {sh(193.167n)} 0 {sh(193.367n)} {vdd} {sh(233.333n)} {vdd} {sh(233.533n)} 0 {sh(234.833n)} 0 {sh(235.033n)} {vdd} {sh(275.000n)} {vdd} {sh(275.200n)} 0 {sh(276.500n)} 0 {sh(276.700n)} {vdd} {sh(316.667n)} {vdd} {sh(316.867n)} 0 {sh(318.167n)} 0 {sh(318.367n)} {vdd} {sh(358.333n)} {vdd} {sh(358.533n)} 0 {sh(359.833n)} 0 {sh(360.033n)} {vdd} {sh(400.000n)} {vdd} {sh(400.200n)} 0 {sh(401.500n)} 0 {sh(401.700n)} {vdd} {sh(441.667n)} {vdd} {sh(441.867n)} 0 {sh(443.167n)} 0 {sh(443.367n)} {vdd} {sh(483.333n)} {vdd} {sh(483.533n)} 0 {sh(484.833n)} 0 {sh(485.033n)} {vdd} {sh(525.000n)} {vdd} {sh(525.200n)} 0 {sh(526.500n)} 0 {sh(526.700n)} {vdd} {sh(566.667n)} {vdd} {sh(566.867n)} 0 {sh(568.167n)} 0 {sh(568.367n)} {vdd} {sh(608.333n)} {vdd} {sh(608.533n)} 0 {sh(609.833n)} 0 {sh(610.033n)} {vdd} {sh(650.000n)} {vdd} {sh(650.200n)} 0 {sh(651.500n)} 0 {sh(651.700n)} {vdd} {sh(691.667n)} {vdd} {sh(691.867n)} 0 {sh(693.167n)} 0 {sh(693.367n)} {vdd} {sh(733.333n)} {vdd} {sh(733.533n)} 0 {sh(734.833n)} 0 {sh(735.033n)} {vdd} {sh(775.000n)} {vdd} {sh(775.200n)} 0 {sh(776.500n)} 0 {sh(776.700n)} {vdd} {sh(816.667n)} {vdd} {sh(816.867n)} 0 {sh(818.167n)} 0 {sh(818.367n)} {vdd} {sh(858.333n)} {vdd} {sh(858.533n)} 0 {sh(859.833n)} 0 {sh(860.033n)} {vdd} {sh(900.000n)} {vdd} {sh(900.200n)} 0 {sh(901.500n)} 0 {sh(901.700n)} {vdd} {sh(941.667n)} {vdd} {sh(941.867n)} 0 {sh(943.167n)} 0 {sh(943.367n)} {vdd} {sh(983.333n)} {vdd} {sh(983.533n)} 0)
vrstb rstb 0 pwl(0 {vdd} {sh(26.500n)} {vdd} {sh(26.700n)} 0 {sh(66.667n)} 0 {sh(66.867n)} {vdd} {sh(68.167n)} {vdd} {sh(68.367n)} 0 {sh(108.333n)} 0 {sh(108.533n)} {vdd} {sh(109.833n)} {vdd} {sh(110.033n)} 0 {sh(150.000n)} 0 {sh(150.200n)} {vdd} {sh(151.500n)} {vdd} {sh(151.700n)} 0 {sh(191.667n)} 0 {sh(191.867n)} {vdd} {sh(193.167n)} {vdd} {sh(193.367n)} 0 {sh(233.333n)} 0 {sh(233.533n)} {vdd} {sh(234.833n)} {vdd} {sh(235.033n)} 0 {sh(275.000n)} 0 {sh(275.200n)} {vdd} {sh(276.500n)} {vdd} {sh(276.700n)} 0 {sh(316.667n)} 0 {sh(316.867n)} {vdd} {sh(318.167n)} {vdd} {sh(318.367n)} 0 {sh(358.333n)} 0 {sh(358.533n)} {vdd} {sh(359.833n)} {vdd} {sh(360.033n)} 0 {sh(400.000n)} 0 {sh(400.200n)} {vdd} {sh(401.500n)} {vdd} {sh(401.700n)} 0 {sh(441.667n)} 0 {sh(441.867n)} {vdd} {sh(443.167n)} {vdd} {sh(443.367n)} 0 {sh(483.333n)} 0 {sh(483.533n)} {vdd} {sh(484.833n)} {vdd} {sh(485.033n)} 0 {sh(525.000n)} 0 {sh(525.200n)} {vdd} {sh(526.500n)} {vdd} {sh(526.700n)} 0 {sh(566.667n)} 0 {sh(566.867n)} {vdd} {sh(568.167n)} {vdd} {sh(568.367n)} 0 {sh(608.333n)} 0 {sh(608.533n)} {vdd} {sh(609.833n)} {vdd} {sh(610.033n)} 0 {sh(650.000n)} 0 {sh(650.200n)} {vdd} {sh(651.500n)} {vdd} {sh(651.700n)} 0 {sh(691.667n)} 0 {sh(691.867n)} {vdd} {sh(693.167n)} {vdd} {sh(693.367n)} 0 {sh(733.333n)} 0 {sh(733.533n)} {vdd} {sh(734.833n)} {vdd} {sh(735.033n)} 0 {sh(775.000n)} 0 {sh(775.200n)} {vdd} {sh(776.500n)} {vdd} {sh(776.700n)} 0 {sh(816.667n)} 0 {sh(816.867n)} {vdd} {sh(818.167n)} {vdd} {sh(818.367n)} 0 {sh(858.333n)} 0 {sh(858.533n)} {vdd} {sh(859.833n)} {vdd} {sh(860.033n)} 0 {sh(900.000n)} 0 {sh(900.200n)} {vdd} {sh(901.500n)} {vdd} {sh(901.700n)} 0 {sh(941.667n)} 0 {sh(941.867n)} {vdd} {sh(943.167n)} {vdd} {sh(943.367n)} 0 {sh(983.333n)} 0 {sh(983.533n)} {vdd})
vt12v t12v 0 pwl(0 0 {sh(26.500n)} 0 {sh(26.700n)} {vdd} {sh(66.167n)} {vdd} {sh(66.367n)} 0 {sh(109.833n)} 0 {sh(110.033n)} {vdd} {sh(149.500n)} {vdd} {sh(149.700n)} 0 {sh(193.167n)} 0 {sh(193.367n)} {vdd} {sh(232.833n)} {vdd} {sh(233.033n)} 0 {sh(276.500n)} 0 {sh(276.700n)} {vdd} {sh(316.167n)} {vdd} {sh(316.367n)} 0 {sh(359.833n)} 0 {sh(360.033n)} {vdd} {sh(399.500n)} {vdd} {sh(399.700n)} 0 {sh(443.167n)} 0 {sh(443.367n)} {vdd} {sh(482.833n)} {vdd} {sh(483.033n)} 0 {sh(526.500n)} 0 {sh(526.700n)} {vdd} {sh(566.167n)} {vdd} {sh(566.367n)} 0 {sh(609.833n)} 0 {sh(610.033n)} {vdd} {sh(649.500n)} {vdd} {sh(649.700n)} 0 {sh(693.167n)} 0 {sh(693.367n)} {vdd} {sh(732.833n)} {vdd} {sh(733.033n)} 0 {sh(776.500n)} 0 {sh(776.700n)} {vdd} {sh(816.167n)} {vdd} {sh(816.367n)} 0 {sh(859.833n)} 0 {sh(860.033n)} {vdd} {sh(899.500n)} {vdd} {sh(899.700n)} 0 {sh(901.500n)} 0 {sh(901.700n)} {vdd} {sh(941.167n)} {vdd} {sh(941.367n)} 0 {sh(1109.833n)} 0 {sh(1110.033n)} {vdd} {sh(1149.500n)} {vdd} {sh(1149.700n)} 0 {sh(1193.167n)} 0 {sh(1193.367n)} {vdd} {sh(1232.833n)} {vdd} {sh(1233.033n)} 0 {sh(1276.500n)} 0 {sh(1276.700n)} {vdd} {sh(1316.167n)} {vdd} {sh(1316.367n)} 0)
vt12x t12x 0 pwl(0 0 {sh(984.833n)} 0 {sh(985.033n)} {vdd} {sh(1025.000n)} {vdd} {sh(1025.200n)} 0 {sh(1026.500n)} 0 {sh(1026.700n)} {vdd} {sh(1066.667n)} {vdd} {sh(1066.867n)} 0 {sh(1068.167n)} 0 {sh(1068.367n)} {vdd} {sh(1108.333n)} {vdd} {sh(1108.533n)} 0 {sh(1151.500n)} 0 {sh(1151.700n)} {vdd} {sh(1191.667n)} {vdd} {sh(1191.867n)} 0 {sh(1234.833n)} 0 {sh(1235.033n)} {vdd} {sh(1275.000n)} {vdd} {sh(1275.200n)} 0 {sh(1318.167n)} 0 {sh(1318.367n)} {vdd} {sh(1358.333n)} {vdd} {sh(1358.533n)} 0)
vt3v t3v 0 pwl(0 0 {sh(68.167n)} 0 {sh(68.367n)} {vdd} {sh(107.833n)} {vdd} {sh(108.033n)} 0 {sh(151.500n)} 0 {sh(151.700n)} {vdd} {sh(191.167n)} {vdd} {sh(191.367n)} 0 {sh(234.833n)} 0 {sh(235.033n)} {vdd} {sh(274.500n)} {vdd} {sh(274.700n)} 0 {sh(318.167n)} 0 {sh(318.367n)} {vdd} {sh(357.833n)} {vdd} {sh(358.033n)} 0 {sh(401.500n)} 0 {sh(401.700n)} {vdd} {sh(441.167n)} {vdd} {sh(441.367n)} 0 {sh(484.833n)} 0 {sh(485.033n)} {vdd} {sh(524.500n)} {vdd} {sh(524.700n)} 0 {sh(568.167n)} 0 {sh(568.367n)} {vdd} {sh(607.833n)} {vdd} {sh(608.033n)} 0 {sh(651.500n)} 0 {sh(651.700n)} {vdd} {sh(691.167n)} {vdd} {sh(691.367n)} 0 {sh(734.833n)} 0 {sh(735.033n)} {vdd} {sh(774.500n)} {vdd} {sh(774.700n)} 0 {sh(818.167n)} 0 {sh(818.367n)} {vdd} {sh(857.833n)} {vdd} {sh(858.033n)} 0 {sh(901.500n)} 0 {sh(901.700n)} {vdd} {sh(941.167n)} {vdd} {sh(941.367n)} 0 {sh(984.833n)} 0 {sh(985.033n)} {vdd} {sh(1024.500n)} {vdd} {sh(1024.700n)} 0 {sh(1068.167n)} 0 {sh(1068.367n)} {vdd} {sh(1107.833n)} {vdd} {sh(1108.033n)} 0 {sh(1151.500n)} 0 {sh(1151.700n)} {vdd} {sh(1191.167n)} {vdd} {sh(1191.367n)} 0 {sh(1234.833n)} 0 {sh(1235.033n)} {vdd} {sh(1274.500n)} {vdd} {sh(1274.700n)} 0 {sh(1318.167n)} 0 {sh(1318.367n)} {vdd} {sh(1357.833n)} {vdd} {sh(1358.033n)} 0)
vt3x t3x 0 pwl(0 0 {sh(1109.833n)} 0 {sh(1110.033n)} {vdd} {sh(1150.000n)} {vdd} {sh(1150.200n)} 0 {sh(1193.167n)} 0 {sh(1193.367n)} {vdd} {sh(1233.333n)} {vdd} {sh(1233.533n)} 0 {sh(1276.500n)} 0 {sh(1276.700n)} {vdd} {sh(1316.667n)} {vdd} {sh(1316.867n)} 0)
vb1o b1o 0 pwl(0 0 {sh(984.833n)} 0 {sh(985.033n)} {vdd} {sh(1025.000n)} {vdd} {sh(1025.200n)} 0 {sh(1026.500n)} 0 {sh(1026.700n)} {vdd} {sh(1066.667n)} {vdd} {sh(1066.867n)} 0 {sh(1068.167n)} 0 {sh(1068.367n)} {vdd} {sh(1108.333n)} {vdd} {sh(1108.533n)} 0 {sh(1109.833n)} 0 {sh(1110.033n)} {vdd} {sh(1150.000n)} {vdd} {sh(1150.200n)} 0 {sh(1151.500n)} 0 {sh(1151.700n)} {vdd} {sh(1191.667n)} {vdd} {sh(1191.867n)} 0 {sh(1193.167n)} 0 {sh(1193.367n)} {vdd} {sh(1233.333n)} {vdd} {sh(1233.533n)} 0 {sh(1234.833n)} 0 {sh(1235.033n)} {vdd} {sh(1275.000n)} {vdd} {sh(1275.200n)} 0 {sh(1276.500n)} 0 {sh(1276.700n)} {vdd} {sh(1316.667n)} {vdd} {sh(1316.867n)} 0 {sh(1318.167n)} 0 {sh(1318.367n)} {vdd} {sh(1358.333n)} {vdd} {sh(1358.533n)} 0)
vb1ob b1ob 0 pwl(0 {vdd} {sh(984.833n)} {vdd} {sh(985.033n)} 0 {sh(1025.000n)} 0 {sh(1025.200n)} {vdd} {sh(1026.500n)} {vdd} {sh(1026.700n)} 0 {sh(1066.667n)} 0 {sh(1066.867n)} {vdd} {sh(1068.167n)} {vdd} {sh(1068.367n)} 0 {sh(1108.333n)} 0 {sh(1108.533n)} {vdd} {sh(1109.833n)} {vdd} {sh(1110.033n)} 0 {sh(1150.000n)} 0 {sh(1150.200n)} {vdd} {sh(1151.500n)} {vdd} {sh(1151.700n)} 0 {sh(1191.667n)} 0 {sh(1191.867n)} {vdd} {sh(1193.167n)} {vdd} {sh(1193.367n)} 0 {sh(1233.333n)} 0 {sh(1233.533n)} {vdd} {sh(1234.833n)} {vdd} {sh(1235.033n)} 0 {sh(1275.000n)} 0 {sh(1275.200n)} {vdd} {sh(1276.500n)} {vdd} {sh(1276.700n)} 0 {sh(1316.667n)} 0 {sh(1316.867n)} {vdd} {sh(1318.167n)} {vdd} {sh(1318.367n)} 0 {sh(1358.333n)} 0 {sh(1358.533n)} {vdd})
vb2o b2o 0 pwl(0 0 {sh(984.833n)} 0 {sh(985.033n)} {vdd} {sh(1025.000n)} {vdd} {sh(1025.200n)} 0 {sh(1026.500n)} 0 {sh(1026.700n)} {vdd} {sh(1066.667n)} {vdd} {sh(1066.867n)} 0 {sh(1109.833n)} 0 {sh(1110.033n)} {vdd} {sh(1150.000n)} {vdd} {sh(1150.200n)} 0 {sh(1193.167n)} 0 {sh(1193.367n)} {vdd} {sh(1233.333n)} {vdd} {sh(1233.533n)} 0 {sh(1276.500n)} 0 {sh(1276.700n)} {vdd} {sh(1316.667n)} {vdd} {sh(1316.867n)} 0)
vb2ob b2ob 0 pwl(0 {vdd} {sh(984.833n)} {vdd} {sh(985.033n)} 0 {sh(1025.000n)} 0 {sh(1025.200n)} {vdd} {sh(1026.500n)} {vdd} {sh(1026.700n)} 0 {sh(1066.667n)} 0 {sh(1066.867n)} {vdd} {sh(1109.833n)} {vdd} {sh(1110.033n)} 0 {sh(1150.000n)} 0 {sh(1150.200n)} {vdd} {sh(1193.167n)} {vdd} {sh(1193.367n)} 0 {sh(1233.333n)} 0 {sh(1233.533n)} {vdd} {sh(1276.500n)} {vdd} {sh(1276.700n)} 0 {sh(1316.667n)} 0 {sh(1316.867n)} {vdd})
vdup dup 0 pwl(0 0 {sh(1068.167n)} 0 {sh(1068.367n)} {vdd} {sh(1108.333n)} {vdd} {sh(1108.533n)} 0 {sh(1151.500n)} 0 {sh(1151.700n)} {vdd} {sh(1191.667n)} {vdd} {sh(1191.867n)} 0 {sh(1318.167n)} 0 {sh(1318.367n)} {vdd} {sh(1358.333n)} {vdd} {sh(1358.533n)} 0)
vdupb dupb 0 pwl(0 {vdd} {sh(1068.167n)} {vdd} {sh(1068.367n)} 0 {sh(1108.333n)} 0 {sh(1108.533n)} {vdd} {sh(1151.500n)} {vdd} {sh(1151.700n)} 0 {sh(1191.667n)} 0 {sh(1191.867n)} {vdd} {sh(1318.167n)} {vdd} {sh(1318.367n)} 0 {sh(1358.333n)} 0 {sh(1358.533n)} {vdd})
vdmid dmid 0 pwl(0 0)
vdmidb dmidb 0 pwl(0 {vdd})
vddn ddn 0 pwl(0 0 {sh(1234.833n)} 0 {sh(1235.033n)} {vdd} {sh(1275.000n)} {vdd} {sh(1275.200n)} 0)
vddnb ddnb 0 pwl(0 {vdd} {sh(1234.833n)} {vdd} {sh(1235.033n)} 0 {sh(1275.000n)} 0 {sh(1275.200n)} {vdd})
vp1 p1 0 pwl(0 0 {sh(26.500n)} 0 {sh(26.700n)} {vdd} {sh(66.667n)} {vdd} {sh(66.867n)} 0 {sh(109.833n)} 0 {sh(110.033n)} {vdd} {sh(150.000n)} {vdd} {sh(150.200n)} 0 {sh(193.167n)} 0 {sh(193.367n)} {vdd} {sh(233.333n)} {vdd} {sh(233.533n)} 0 {sh(276.500n)} 0 {sh(276.700n)} {vdd} {sh(316.667n)} {vdd} {sh(316.867n)} 0 {sh(359.833n)} 0 {sh(360.033n)} {vdd} {sh(400.000n)} {vdd} {sh(400.200n)} 0 {sh(443.167n)} 0 {sh(443.367n)} {vdd} {sh(483.333n)} {vdd} {sh(483.533n)} 0 {sh(526.500n)} 0 {sh(526.700n)} {vdd} {sh(566.667n)} {vdd} {sh(566.867n)} 0 {sh(609.833n)} 0 {sh(610.033n)} {vdd} {sh(650.000n)} {vdd} {sh(650.200n)} 0 {sh(693.167n)} 0 {sh(693.367n)} {vdd} {sh(733.333n)} {vdd} {sh(733.533n)} 0 {sh(776.500n)} 0 {sh(776.700n)} {vdd} {sh(816.667n)} {vdd} {sh(816.867n)} 0 {sh(859.833n)} 0 {sh(860.033n)} {vdd} {sh(900.000n)} {vdd} {sh(900.200n)} 0 {sh(943.167n)} 0 {sh(943.367n)} {vdd} {sh(983.333n)} {vdd} {sh(983.533n)} 0 {sh(1026.500n)} 0 {sh(1026.700n)} {vdd} {sh(1066.667n)} {vdd} {sh(1066.867n)} 0 {sh(1109.833n)} 0 {sh(1110.033n)} {vdd} {sh(1150.000n)} {vdd} {sh(1150.200n)} 0 {sh(1193.167n)} 0 {sh(1193.367n)} {vdd} {sh(1233.333n)} {vdd} {sh(1233.533n)} 0 {sh(1276.500n)} 0 {sh(1276.700n)} {vdd} {sh(1316.667n)} {vdd} {sh(1316.867n)} 0)
vp1b p1b 0 pwl(0 {vdd} {sh(26.500n)} {vdd} {sh(26.700n)} 0 {sh(66.667n)} 0 {sh(66.867n)} {vdd} {sh(109.833n)} {vdd} {sh(110.033n)} 0 {sh(150.000n)} 0 {sh(150.200n)} {vdd} {sh(193.167n)} {vdd} {sh(193.367n)} 0 {sh(233.333n)} 0 {sh(233.533n)} {vdd} {sh(276.500n)} {vdd} {sh(276.700n)} 0 {sh(316.667n)} 0 {sh(316.867n)} {vdd} {sh(359.833n)} {vdd} {sh(360.033n)} 0 {sh(400.000n)} 0 {sh(400.200n)} {vdd} {sh(443.167n)} {vdd} {sh(443.367n)} 0 {sh(483.333n)} 0 {sh(483.533n)} {vdd} {sh(526.500n)} {vdd} {sh(526.700n)} 0 {sh(566.667n)} 0 {sh(566.867n)} {vdd} {sh(609.833n)} {vdd} {sh(610.033n)} 0 {sh(650.000n)} 0 {sh(650.200n)} {vdd} {sh(693.167n)} {vdd} {sh(693.367n)} 0 {sh(733.333n)} 0 {sh(733.533n)} {vdd} {sh(776.500n)} {vdd} {sh(776.700n)} 0 {sh(816.667n)} 0 {sh(816.867n)} {vdd} {sh(859.833n)} {vdd} {sh(860.033n)} 0 {sh(900.000n)} 0 {sh(900.200n)} {vdd} {sh(943.167n)} {vdd} {sh(943.367n)} 0 {sh(983.333n)} 0 {sh(983.533n)} {vdd} {sh(1026.500n)} {vdd} {sh(1026.700n)} 0 {sh(1066.667n)} 0 {sh(1066.867n)} {vdd} {sh(1109.833n)} {vdd} {sh(1110.033n)} 0 {sh(1150.000n)} 0 {sh(1150.200n)} {vdd} {sh(1193.167n)} {vdd} {sh(1193.367n)} 0 {sh(1233.333n)} 0 {sh(1233.533n)} {vdd} {sh(1276.500n)} {vdd} {sh(1276.700n)} 0 {sh(1316.667n)} 0 {sh(1316.867n)} {vdd})
vp2 p2 0 pwl(0 0 {sh(68.167n)} 0 {sh(68.367n)} {vdd} {sh(108.333n)} {vdd} {sh(108.533n)} 0 {sh(151.500n)} 0 {sh(151.700n)} {vdd} {sh(191.667n)} {vdd} {sh(191.867n)} 0 {sh(234.833n)} 0 {sh(235.033n)} {vdd} {sh(275.000n)} {vdd} {sh(275.200n)} 0 {sh(318.167n)} 0 {sh(318.367n)} {vdd} {sh(358.333n)} {vdd} {sh(358.533n)} 0 {sh(401.500n)} 0 {sh(401.700n)} {vdd} {sh(441.667n)} {vdd} {sh(441.867n)} 0 {sh(484.833n)} 0 {sh(485.033n)} {vdd} {sh(525.000n)} {vdd} {sh(525.200n)} 0 {sh(568.167n)} 0 {sh(568.367n)} {vdd} {sh(608.333n)} {vdd} {sh(608.533n)} 0 {sh(651.500n)} 0 {sh(651.700n)} {vdd} {sh(691.667n)} {vdd} {sh(691.867n)} 0 {sh(734.833n)} 0 {sh(735.033n)} {vdd} {sh(775.000n)} {vdd} {sh(775.200n)} 0 {sh(818.167n)} 0 {sh(818.367n)} {vdd} {sh(858.333n)} {vdd} {sh(858.533n)} 0 {sh(901.500n)} 0 {sh(901.700n)} {vdd} {sh(941.667n)} {vdd} {sh(941.867n)} 0 {sh(984.833n)} 0 {sh(985.033n)} {vdd} {sh(1025.000n)} {vdd} {sh(1025.200n)} 0 {sh(1068.167n)} 0 {sh(1068.367n)} {vdd} {sh(1108.333n)} {vdd} {sh(1108.533n)} 0 {sh(1151.500n)} 0 {sh(1151.700n)} {vdd} {sh(1191.667n)} {vdd} {sh(1191.867n)} 0 {sh(1234.833n)} 0 {sh(1235.033n)} {vdd} {sh(1275.000n)} {vdd} {sh(1275.200n)} 0 {sh(1318.167n)} 0 {sh(1318.367n)} {vdd} {sh(1358.333n)} {vdd} {sh(1358.533n)} 0)
vp2b p2b 0 pwl(0 {vdd} {sh(68.167n)} {vdd} {sh(68.367n)} 0 {sh(108.333n)} 0 {sh(108.533n)} {vdd} {sh(151.500n)} {vdd} {sh(151.700n)} 0 {sh(191.667n)} 0 {sh(191.867n)} {vdd} {sh(234.833n)} {vdd} {sh(235.033n)} 0 {sh(275.000n)} 0 {sh(275.200n)} {vdd} {sh(318.167n)} {vdd} {sh(318.367n)} 0 {sh(358.333n)} 0 {sh(358.533n)} {vdd} {sh(401.500n)} {vdd} {sh(401.700n)} 0 {sh(441.667n)} 0 {sh(441.867n)} {vdd} {sh(484.833n)} {vdd} {sh(485.033n)} 0 {sh(525.000n)} 0 {sh(525.200n)} {vdd} {sh(568.167n)} {vdd} {sh(568.367n)} 0 {sh(608.333n)} 0 {sh(608.533n)} {vdd} {sh(651.500n)} {vdd} {sh(651.700n)} 0 {sh(691.667n)} 0 {sh(691.867n)} {vdd} {sh(734.833n)} {vdd} {sh(735.033n)} 0 {sh(775.000n)} 0 {sh(775.200n)} {vdd} {sh(818.167n)} {vdd} {sh(818.367n)} 0 {sh(858.333n)} 0 {sh(858.533n)} {vdd} {sh(901.500n)} {vdd} {sh(901.700n)} 0 {sh(941.667n)} 0 {sh(941.867n)} {vdd} {sh(984.833n)} {vdd} {sh(985.033n)} 0 {sh(1025.000n)} 0 {sh(1025.200n)} {vdd} {sh(1068.167n)} {vdd} {sh(1068.367n)} 0 {sh(1108.333n)} 0 {sh(1108.533n)} {vdd} {sh(1151.500n)} {vdd} {sh(1151.700n)} 0 {sh(1191.667n)} 0 {sh(1191.867n)} {vdd} {sh(1234.833n)} {vdd} {sh(1235.033n)} 0 {sh(1275.000n)} 0 {sh(1275.200n)} {vdd} {sh(1318.167n)} {vdd} {sh(1318.367n)} 0 {sh(1358.333n)} 0 {sh(1358.533n)} {vdd})
vs s 0 pwl(0 0 {sh(26.500n)} 0 {sh(26.700n)} {vdd} {sh(66.667n)} {vdd} {sh(66.867n)} 0 {sh(109.833n)} 0 {sh(110.033n)} {vdd} {sh(150.000n)} {vdd} {sh(150.200n)} 0 {sh(193.167n)} 0 {sh(193.367n)} {vdd} {sh(233.333n)} {vdd} {sh(233.533n)} 0 {sh(276.500n)} 0 {sh(276.700n)} {vdd} {sh(316.667n)} {vdd} {sh(316.867n)} 0 {sh(359.833n)} 0 {sh(360.033n)} {vdd} {sh(400.000n)} {vdd} {sh(400.200n)} 0 {sh(443.167n)} 0 {sh(443.367n)} {vdd} {sh(483.333n)} {vdd} {sh(483.533n)} 0 {sh(526.500n)} 0 {sh(526.700n)} {vdd} {sh(566.667n)} {vdd} {sh(566.867n)} 0 {sh(609.833n)} 0 {sh(610.033n)} {vdd} {sh(650.000n)} {vdd} {sh(650.200n)} 0 {sh(693.167n)} 0 {sh(693.367n)} {vdd} {sh(733.333n)} {vdd} {sh(733.533n)} 0 {sh(776.500n)} 0 {sh(776.700n)} {vdd} {sh(816.667n)} {vdd} {sh(816.867n)} 0 {sh(859.833n)} 0 {sh(860.033n)} {vdd} {sh(900.000n)} {vdd} {sh(900.200n)} 0 {sh(901.500n)} 0 {sh(901.700n)} {vdd} {sh(941.667n)} {vdd} {sh(941.867n)} 0)
vsb sb 0 pwl(0 {vdd} {sh(26.500n)} {vdd} {sh(26.700n)} 0 {sh(66.667n)} 0 {sh(66.867n)} {vdd} {sh(109.833n)} {vdd} {sh(110.033n)} 0 {sh(150.000n)} 0 {sh(150.200n)} {vdd} {sh(193.167n)} {vdd} {sh(193.367n)} 0 {sh(233.333n)} 0 {sh(233.533n)} {vdd} {sh(276.500n)} {vdd} {sh(276.700n)} 0 {sh(316.667n)} 0 {sh(316.867n)} {vdd} {sh(359.833n)} {vdd} {sh(360.033n)} 0 {sh(400.000n)} 0 {sh(400.200n)} {vdd} {sh(443.167n)} {vdd} {sh(443.367n)} 0 {sh(483.333n)} 0 {sh(483.533n)} {vdd} {sh(526.500n)} {vdd} {sh(526.700n)} 0 {sh(566.667n)} 0 {sh(566.867n)} {vdd} {sh(609.833n)} {vdd} {sh(610.033n)} 0 {sh(650.000n)} 0 {sh(650.200n)} {vdd} {sh(693.167n)} {vdd} {sh(693.367n)} 0 {sh(733.333n)} 0 {sh(733.533n)} {vdd} {sh(776.500n)} {vdd} {sh(776.700n)} 0 {sh(816.667n)} 0 {sh(816.867n)} {vdd} {sh(859.833n)} {vdd} {sh(860.033n)} 0 {sh(900.000n)} 0 {sh(900.200n)} {vdd} {sh(901.500n)} {vdd} {sh(901.700n)} 0 {sh(941.667n)} 0 {sh(941.867n)} {vdd})
vcals cals 0 pwl(0 0 {sh(68.167n)} 0 {sh(68.367n)} {vdd} {sh(108.333n)} {vdd} {sh(108.533n)} 0 {sh(151.500n)} 0 {sh(151.700n)} {vdd} {sh(191.667n)} {vdd} {sh(191.867n)} 0 {sh(234.833n)} 0 {sh(235.033n)} {vdd} {sh(275.000n)} {vdd} {sh(275.200n)} 0 {sh(318.167n)} 0 {sh(318.367n)} {vdd} {sh(358.333n)} {vdd} {sh(358.533n)} 0 {sh(401.500n)} 0 {sh(401.700n)} {vdd} {sh(441.667n)} {vdd} {sh(441.867n)} 0 {sh(484.833n)} 0 {sh(485.033n)} {vdd} {sh(525.000n)} {vdd} {sh(525.200n)} 0 {sh(568.167n)} 0 {sh(568.367n)} {vdd} {sh(608.333n)} {vdd} {sh(608.533n)} 0 {sh(651.500n)} 0 {sh(651.700n)} {vdd} {sh(691.667n)} {vdd} {sh(691.867n)} 0 {sh(734.833n)} 0 {sh(735.033n)} {vdd} {sh(775.000n)} {vdd} {sh(775.200n)} 0 {sh(818.167n)} 0 {sh(818.367n)} {vdd} {sh(858.333n)} {vdd} {sh(858.533n)} 0)
vcalsb calsb 0 pwl(0 {vdd} {sh(68.167n)} {vdd} {sh(68.367n)} 0 {sh(108.333n)} 0 {sh(108.533n)} {vdd} {sh(151.500n)} {vdd} {sh(151.700n)} 0 {sh(191.667n)} 0 {sh(191.867n)} {vdd} {sh(234.833n)} {vdd} {sh(235.033n)} 0 {sh(275.000n)} 0 {sh(275.200n)} {vdd} {sh(318.167n)} {vdd} {sh(318.367n)} 0 {sh(358.333n)} 0 {sh(358.533n)} {vdd} {sh(401.500n)} {vdd} {sh(401.700n)} 0 {sh(441.667n)} 0 {sh(441.867n)} {vdd} {sh(484.833n)} {vdd} {sh(485.033n)} 0 {sh(525.000n)} 0 {sh(525.200n)} {vdd} {sh(568.167n)} {vdd} {sh(568.367n)} 0 {sh(608.333n)} 0 {sh(608.533n)} {vdd} {sh(651.500n)} {vdd} {sh(651.700n)} 0 {sh(691.667n)} 0 {sh(691.867n)} {vdd} {sh(734.833n)} {vdd} {sh(735.033n)} 0 {sh(775.000n)} 0 {sh(775.200n)} {vdd} {sh(818.167n)} {vdd} {sh(818.367n)} 0 {sh(858.333n)} 0 {sh(858.533n)} {vdd})
vlatch latch 0 pwl(0 0 {sh(5.000n)} 0 {sh(5.200n)} {vdd} {sh(68.167n)} {vdd} {sh(68.367n)} 0 {sh(107.933n)} 0 {sh(108.133n)} {vdd} {sh(151.500n)} {vdd} {sh(151.700n)} 0 {sh(191.267n)} 0 {sh(191.467n)} {vdd} {sh(234.833n)} {vdd} {sh(235.033n)} 0 {sh(274.600n)} 0 {sh(274.800n)} {vdd} {sh(318.167n)} {vdd} {sh(318.367n)} 0 {sh(357.933n)} 0 {sh(358.133n)} {vdd} {sh(401.500n)} {vdd} {sh(401.700n)} 0 {sh(441.267n)} 0 {sh(441.467n)} {vdd} {sh(484.833n)} {vdd} {sh(485.033n)} 0 {sh(524.600n)} 0 {sh(524.800n)} {vdd} {sh(568.167n)} {vdd} {sh(568.367n)} 0 {sh(607.933n)} 0 {sh(608.133n)} {vdd} {sh(651.500n)} {vdd} {sh(651.700n)} 0 {sh(691.267n)} 0 {sh(691.467n)} {vdd} {sh(734.833n)} {vdd} {sh(735.033n)} 0 {sh(774.600n)} 0 {sh(774.800n)} {vdd} {sh(818.167n)} {vdd} {sh(818.367n)} 0 {sh(857.933n)} 0 {sh(858.133n)} {vdd} {sh(901.500n)} {vdd} {sh(901.700n)} 0 {sh(941.267n)} 0 {sh(941.467n)} {vdd} {sh(984.833n)} {vdd} {sh(985.033n)} 0 {sh(1024.600n)} 0 {sh(1024.800n)} {vdd} {sh(1068.167n)} {vdd} {sh(1068.367n)} 0 {sh(1107.933n)} 0 {sh(1108.133n)} {vdd} {sh(1151.500n)} {vdd} {sh(1151.700n)} 0 {sh(1191.267n)} 0 {sh(1191.467n)} {vdd} {sh(1234.833n)} {vdd} {sh(1235.033n)} 0 {sh(1274.600n)} 0 {sh(1274.800n)} {vdd} {sh(1318.167n)} {vdd} {sh(1318.367n)} 0 {sh(1357.933n)} 0 {sh(1358.133n)} {vdd} {sh(1397.833n)} {vdd} {sh(1398.033n)} 0)

* The stage, its bias, the sampler and both comparators
.include ../build/xschem/imacyc_mdac.spice
xbias vdda vss pd ip1 ip2 in1 in2 imacyc_bias
xsamp vdda vss vinp vinn vcm s sb cals calsb b1p b2p b1n b2n imacyc_sampler
xmdac vdda vss b1p b2p b1n b2n outp outn vrefp vrefn vcm vcmi pd rst rstb t12v t12x t3v t3x
+ b1o b1ob b2o b2ob dup dupb dmid dmidb ddn ddnb p1 p1b p2 p2b ip1 ip2 in1 in2 imacyc_mdac
xtaps vdda vss vrefp vrefn tp tn pd imacyc_ladder
xcompp vdda vss outp outn tp tn latch qp qpb imacyc_comp
xcompm vdda vss outp outn tn tp latch qm qmb imacyc_comp

.control
set num_threads=1
save outp outn
tran 0.1n 1359.333n 0 0.5n
let vdm = v(outp) - v(outn)
meas tran flip1_run find vdm at=1016.833n
meas tran amp3_run find vdm at=1183.500n
meas tran amp4_run find vdm at=1266.833n
meas tran hold4_run find vdm at=1232.833n
meas tran hold5_run find vdm at=1316.167n

* settled value of flip1
alterparam tx=1024.400n
alterparam ext=150n
reset
tran 0.1n 1174.900n 0 0.5n
let vdm = v(outp) - v(outn)
meas tran flip1_end find vdm at=1174.400n
let flip1_err = 1000 * abs(flip1_end - tran1.flip1_run)
echo "flip1_mv = $&flip1_err"
set e_flip1 = $&flip1_err

* settled value of amp3
alterparam tx=1191.067n
alterparam ext=150n
reset
tran 0.1n 1341.567n 0 0.5n
let vdm = v(outp) - v(outn)
meas tran amp3_end find vdm at=1341.067n
let amp3_err = 1000 * abs(amp3_end - tran1.amp3_run)
echo "amp3_mv = $&amp3_err"
set e_amp3 = $&amp3_err

* settled value of amp4
alterparam tx=1274.400n
alterparam ext=150n
reset
tran 0.1n 1424.900n 0 0.5n
let vdm = v(outp) - v(outn)
meas tran amp4_end find vdm at=1424.400n
let amp4_err = 1000 * abs(amp4_end - tran1.amp4_run)
echo "amp4_mv = $&amp4_err"
set e_amp4 = $&amp4_err

* settled value of hold4
alterparam tx=1232.733n
alterparam ext=150n
reset
tran 0.1n 1383.333n 0 0.5n
let vdm = v(outp) - v(outn)
meas tran hold4_end find vdm at=1382.833n
let hold4_err = 1000 * abs(hold4_end - tran1.hold4_run)
echo "hold4_mv = $&hold4_err"
set e_hold4 = $&hold4_err

* settled value of hold5
alterparam tx=1316.067n
alterparam ext=150n
reset
tran 0.1n 1466.667n 0 0.5n
let vdm = v(outp) - v(outn)
meas tran hold5_end find vdm at=1466.167n
let hold5_err = 1000 * abs(hold5_end - tran1.hold5_run)
echo "hold5_mv = $&hold5_err"
set e_hold5 = $&hold5_err
compose all values $e_flip1 $e_amp3 $e_amp4 $e_hold4 $e_hold5
let worst = vecmax(all)
echo "error_mv = $&worst"
.endc
.end
