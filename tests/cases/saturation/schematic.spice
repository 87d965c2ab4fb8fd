.SUBCKT ota
+ inp inn outp outn vcm ibias vdd vss 

xinput_p
+ fold_p inp tail tail 
+ sg13_lv_pmos
+ w='6u' l='0.5u' ng='2' m='1' 

xinput_dummy_tail
+ tail tail tail tail 
+ sg13_lv_pmos
+ w='3u' l='0.5u' ng='1' m='1' 

xinput_dummy_vdd
+ tail vdd vdd vdd 
+ sg13_lv_pmos
+ w='3u' l='0.5u' ng='1' m='1' 

xbias_diode
+ bias bias vdd vdd 
+ sg13_lv_pmos
+ w='3u' l='1u' ng='1' m='1' 

xsink_p
+ fold_p ibias vss vss 
+ sg13_lv_nmos
+ w='3u' l='2u' ng='1' m='1' 

xmiller_p
+ fold_p zero_p 
+ cap_cmim
+ w='19u' l='19u' m='1' 

.ENDS
