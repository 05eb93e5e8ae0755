.subckt gm inp inn outp outn vcmfb vbn vbnc vbp vbpc vdd vss
XMin_pa dn inp sp vss sg13_lv_nmos w=5.415u l=3u ng=1 m=1
.ends
