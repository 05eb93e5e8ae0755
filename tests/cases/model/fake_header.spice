* test input: a corner header with no kit, for the model bench's decks
.param vdd=1.2
.param fc_mhz=1
.subckt cap_cmim a b w=1u l=1u m=1
c1 a b 1p
.ends cap_cmim
