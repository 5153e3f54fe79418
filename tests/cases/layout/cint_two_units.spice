* Cint of two units
.subckt ctia det cp vss
xcint1 det cp cap_cmim w=68.3u l=68.3u
xcint2 det cp cap_cmim w=68.3u l=68.3u
.ends ctia
