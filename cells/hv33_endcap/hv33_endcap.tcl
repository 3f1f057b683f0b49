source tech/row_template.tcl

hv33::begin hv33_endcap 2 0 "ENDCAP PRE"
hv33::psd_band
hv33::finish
