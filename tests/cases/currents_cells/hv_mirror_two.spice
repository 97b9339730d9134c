* hv_mirror_two, reference netlist written by finrx 0.1
* drawn with finrx::hv_mirror hv_mirror_two -type nmos -w 4.0 -l 0.5 -fingers 2 -ratios {1 2} -reference 1 -dummies 1 -current 0.01 -bus_space 0.22 -outer drain
.subckt hv_mirror_two IREF VSS OUT1 OUT2 B
XMR IREF IREF VSS B sg13_hv_nmos w=8u l=0.5u ng=2 m=1
XM1 OUT1 IREF VSS B sg13_hv_nmos w=8u l=0.5u ng=2 m=1
XM2 OUT2 IREF VSS B sg13_hv_nmos w=8u l=0.5u ng=2 m=2
XMD VSS VSS VSS B sg13_hv_nmos w=8u l=0.5u ng=2 m=2
.ends hv_mirror_two
