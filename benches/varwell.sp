* Well-diode models of the top-level varactor Xvar. The kit's sg13_hv_svaricap gives its
* well diode vj = 0.1 V under the default temperature law (TLEVC = 0), which turns
* negative above 52.5 C and makes every analysis NaN. Each deck re-applies TLEVC = 1
* to these models after every reset (see the design notes).
.control
set varwell = ( xvar.xv1:dsubw xvar.xv2:dsubw xvar.xv3:dsubw xvar.xv4:dsubw xvar.xv5:dsubw xvar.xv6:dsubw xvar.xv7:dsubw xvar.xv8:dsubw xvar.xv9:dsubw xvar.xv10:dsubw xvar.xv11:dsubw xvar.xv12:dsubw xvar.xv13:dsubw xvar.xv14:dsubw xvar.xv15:dsubw xvar.xv16:dsubw xvar.xv17:dsubw xvar.xv18:dsubw xvar.xv19:dsubw xvar.xv20:dsubw xvar.xv21:dsubw xvar.xv22:dsubw xvar.xv23:dsubw xvar.xv24:dsubw xvar.xv25:dsubw xvar.xv26:dsubw xvar.xv27:dsubw xvar.xv28:dsubw xvar.xv29:dsubw xvar.xv30:dsubw xvar.xv31:dsubw xvar.xv32:dsubw xvar.xv33:dsubw xvar.xv34:dsubw xvar.xv35:dsubw xvar.xv36:dsubw xvar.xv37:dsubw xvar.xv38:dsubw xvar.xv39:dsubw xvar.xv40:dsubw )
.endc
