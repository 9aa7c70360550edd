* transistor cases of the history-dependent net finder, not a kit cell
.subckt small A B C Y VDD VSS
XN1 off_stack A VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XN2 top B off_stack VSS sg13_lv_nmos w=420.00n l=130.00n
XP0 top A VDD VDD sg13_lv_pmos w=420.00n l=130.00n
XN3 on_node C VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XN4 low_source C VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XP1 weak_low A low_source VDD sg13_lv_pmos w=420.00n l=130.00n
XN5 strong_low C low_source VSS sg13_lv_nmos w=420.00n l=130.00n
XN6 stack_low C VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XN7 top A stack_low VSS sg13_lv_nmos w=420.00n l=130.00n
XN8 stack_high A VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XN9 top C stack_high VSS sg13_lv_nmos w=420.00n l=130.00n
XP2 Y on_node VDD VDD sg13_lv_pmos w=420.00n l=130.00n
XN10 Y on_node VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends

.subckt garbled A Y VDD VSS
XN1 Y A VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
