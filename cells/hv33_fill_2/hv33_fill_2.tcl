source tech/row_template.tcl

hv33::begin hv33_fill_2 2 0 "CORE SPACER"
hv33::psd_band
hv33::finish
