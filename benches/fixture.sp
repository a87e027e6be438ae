* SELDRO bench fixture

* supplies
* The analog supply is measured alone, so the logic has its own source.
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}

* reference current
* 10 uA sunk from iref, with the source's own 1 Mohm and 100 fF.
iiref iref 0 10u
riref iref 0 1meg
ciref iref 0 100f

* device under test
xdut iref code0 code1 code2 code3 code4 pd_in ph0 ph1 ph2 ph3 ph4 div4_out vdcc vdda 0 vccd 0 seldro

* column loads
cph0 ph0 0 20f
cph1 ph1 0 20f
cph2 ph2 0 20f
cph3 ph3 0 20f
cph4 ph4 0 20f
