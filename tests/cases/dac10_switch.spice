** netlist of xschem/dac10_switch.sch as xschem writes it
.subckt dac10_switch S SP SN OUTP OUTN B
*.PININFO S:B SP:I SN:I OUTP:B OUTN:B B:B
XM1 OUTP SP S B sg13_hv_pmos w=40u l=0.4u ng=8 m=1
XM2 OUTN SN S B sg13_hv_pmos w=40u l=0.4u ng=8 m=1
.ends
