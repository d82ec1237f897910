.subckt julvex vdd vss vref vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vth outp outn
+ clk en start test
+ w0_0 w0_1 w0_2 w1_0 w1_1 w1_2 w2_0 w2_1 w2_2 w3_0 w3_1 w3_2 w4_0 w4_1 w4_2 w5_0 w5_1 w5_2 w6_0 w6_1 w6_2 w7_0 w7_1 w7_2 w8_0 w8_1 w8_2 
+ ready valid err pass

xbias vdd vss en vbp vbn vocm bias

* seq runs from vdds, which drive cuts while en is low; its en is arm
xseq vdds vss clk arm start test
+ w0_2 w0_1 w0_0 w1_2 w1_1 w1_0 w2_2 w2_1 w2_0 w3_2 w3_1 w3_0 w4_2 w4_1 w4_0 w5_2 w5_1 w5_0 w6_2 w6_1 w6_0 w7_2 w7_1 w7_0 w8_2 w8_1 w8_0 
+ ready valid err hold_b az sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 take xfer xp_b xn_b samp strobe_b clr_b seq

xdrive vdd vss vdds clk en arm hold_b az sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ take xfer xp_b xn_b samp strobe_b clr_b ready valid err
+ p1 p1_b p2 p2_b az1 az1_b az2 az2_b holdo sampo samp_b samd samd_b strb clro
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8
+ pa0_b pa1_b pa2_b pa3_b pa4_b pa5_b pa6_b pa7_b pa8_b
+ rb rb_b sh sh_b bt bx drive

xcore vdd vss vref vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 outp outn vocm vbp
+ p1 p1_b p2 p2_b holdo az1 az1_b az2 az2_b
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8
+ pa0_b pa1_b pa2_b pa3_b pa4_b pa5_b pa6_b pa7_b pa8_b
+ rb rb_b sh sh_b bt bx core

xcomparator vdd vss outp outn vth vref vocm sampo samp_b samd samd_b strb clro pass comparator

.ends julvex
