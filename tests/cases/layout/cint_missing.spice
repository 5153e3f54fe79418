* No Cint unit
.subckt ctia det cp vss
xcap det cp cap_cmim w=96.6u l=96.6u
.ends ctia
