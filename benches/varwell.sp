* Well diodes of the varactor cells. The kit's sg13_hv_svaricap gives its well diode
* vj = 0.1 V under the default temperature law (TLEVC = 0), which turns negative above
* 52.5 C and makes every analysis NaN. Each deck re-applies TLEVC = 1 to these models
* after every reset (see the design notes). Model names are PREFIX, cell number, SUFFIX,
* for every prefix in varwell, which a deck can set again for its own hierarchy.
.control
set varwell = ( xvar.xv )
set varwell_cells = 56
set varwell_suffix = ":dsubw"
.endc
