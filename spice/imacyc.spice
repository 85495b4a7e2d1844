* imacyc cyclic ADC: the whole converter, analog blocks and the controller crossing
.include build/xschem/imacyc_mdac.spice
.include spice/imacyc_logic.spice

.subckt imacyc VDDA VDDD VSS VINP VINN VREFP VREFN VCM VCMI CLK RST_N PD SHORT FORCE FUP FDN
+ RAW19 RAW18 RAW17 RAW16 RAW15 RAW14 RAW13 RAW12 RAW11 RAW10
+ RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 VALID

* bias and stage
xbias VDDA VSS PD IP1 IP2 IN1 IN2 imacyc_bias
xsampler VDDA VSS VINP VINN VCM S SB CALS CALSB B1P B2P B1N B2N imacyc_sampler
xmdac VDDA VSS B1P B2P B1N B2N OUTP OUTN VREFP VREFN VCM VCMI PD RST RSTB T12V T12X T3V T3X
+ B1O B1OB B2O B2OB DUP DUPB DMID DMIDB DDN DDNB P1 P1B P2 P2B IP1 IP2 IN1 IN2 imacyc_mdac

* sub-ADC
* The minus comparator takes the taps swapped, so it trips at -200 mV.
xladder VDDA VSS VREFP VREFN TP TN PD imacyc_ladder
xcompp VDDA VSS OUTP OUTN TP TN LATCH QP QPB imacyc_comp
xcompn VDDA VSS OUTP OUTN TN TP LATCH QN QNB imacyc_comp

* phases and switch drivers
xclkgen VDDA VSS CLK PD SAMP1 SHORT1 RST1 FLIP1 HOLD1 SAMP2 SHORT2 RST2 FLIP2 AMP2 BPR2 FORCE2 FUP2 FDN2
+ QP QN S SB CALS CALSB RST RSTB T12V T12X T3V T3X B1O B1OB B2O B2OB DUP DUPB DMID DMIDB DDN DDNB
+ P1 P1B P2 P2B LATCH imacyc_clkgen

* controller
xlogic VDDD VSS CLK RST_N PD QP QN SHORT FORCE FUP FDN SAMP1 SHORT1 RST1 FLIP1 HOLD1
+ SAMP2 SHORT2 RST2 FLIP2 AMP2 BPR2 FORCE2 FUP2 FDN2
+ RAW19 RAW18 RAW17 RAW16 RAW15 RAW14 RAW13 RAW12 RAW11 RAW10
+ RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 VALID imacyc_logic

.ends imacyc
