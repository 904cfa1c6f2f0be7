* Gazelle5 bench supply, pin drivers and loads

Vdd vdd 0 {vdd}

* iref is drawn out of the pin by a kit NMOS mirror, as in the PLL's bias generator. At
* 4/1 um its drain left the triode edge too close to the pin's 0.3 V at ss, 1.08 V and
* -20 C, and it sank 91 uA there.
Iref_in vdd nref 100u
XMref nref nref 0 0 sg13_lv_nmos w=10u l=1u
XMsink iref nref 0 0 sg13_lv_nmos w=10u l=1u

* vtune through the loop filter's series resistance
Vtune_src vtune_src 0 {vtune}
Rloop vtune_src vtune 5k

* out drives 20 fF and the divider's first inverter
Cout out 0 20f
XNnext next out 0 0 sg13_lv_nmos w=1u l=0.13u
XPnext next out vdd vdd sg13_lv_pmos w=2u l=0.13u
Cnext next 0 5f
