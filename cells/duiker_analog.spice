* duiker_analog: the analog blocks of duiker joined
.subckt duiker_analog vdd vss clkp clkn ibias clk_cmp pda
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14
+ selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27
+ selb28 selb29 selb30 selb31
+ si sib sq sqb swap swapb ref0 ref1 ref2 ref3 refb0 refb1 refb2 refb3 en coarse fine
+ outp outn up dn

xbias vdd vss ibias pda nb pb duiker_bias
xbuf vdd vss clkp clkn nb pda bp bn duiker_buf
xppf vdd vss bp bn ip in qp qn duiker_ppf
xinterp vdd vss ip in qp qn vc nb pb pda si sib sq sqb swap swapb outp outn duiker_interp
xdet vdd vss outp outn ip in qp qn ref0 ref1 ref2 ref3 refb0 refb1 refb2 refb3 nb pda
+ vdetp vdetn repp repn duiker_det
xvref vdd vss
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14
+ selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27
+ selb28 selb29 selb30 selb31
+ vrefp vrefn repp repn duiker_vref
xcmp vdd vss vdetp vdetn vrefp vrefn clk_cmp up dn nb pb duiker_cmp
xcharge vdd vss up dn en coarse fine clk_cmp vq duiker_charge
xstate vdd vss vq vc pda
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 duiker_state
.ends duiker_analog
