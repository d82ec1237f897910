.subckt core vdd vss vref vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 outp outn vocm vbp
+ p1 p1_b p2 p2_b hold az1 az1_b az2 az2_b
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8
+ pa0_b pa1_b pa2_b pa3_b pa4_b pa5_b pa6_b pa7_b pa8_b
+ rb rb_b sh sh_b bt bx

xamp vdd vss vbp vcmfb sump sumn outp outn az1 az1_b az2 hold vbf amp

xcmfb vdd vss outp outn vocm vbf vcmfb p1 p1_b p2 p2_b az2 az2_b hold cmfb

xarray vdd vss vref vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 sump sumn outp outn vocm
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8
+ pa0_b pa1_b pa2_b pa3_b pa4_b pa5_b pa6_b pa7_b pa8_b
+ rb rb_b sh sh_b p1 bt bx az2 az2_b array

.ends core
