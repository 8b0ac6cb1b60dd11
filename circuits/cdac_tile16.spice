* Sixteen unit capacitors in one tile
.subckt cdac_tile16 top bot
* Separate instances, so each unit draws its own mismatch.
xc0 top bot cap_cmim w=1.15u l=1.15u   ; 1.32 um^2, just above rule MIM.f
xc1 top bot cap_cmim w=1.15u l=1.15u
xc2 top bot cap_cmim w=1.15u l=1.15u
xc3 top bot cap_cmim w=1.15u l=1.15u
xc4 top bot cap_cmim w=1.15u l=1.15u
xc5 top bot cap_cmim w=1.15u l=1.15u
xc6 top bot cap_cmim w=1.15u l=1.15u
xc7 top bot cap_cmim w=1.15u l=1.15u
xc8 top bot cap_cmim w=1.15u l=1.15u
xc9 top bot cap_cmim w=1.15u l=1.15u
xc10 top bot cap_cmim w=1.15u l=1.15u
xc11 top bot cap_cmim w=1.15u l=1.15u
xc12 top bot cap_cmim w=1.15u l=1.15u
xc13 top bot cap_cmim w=1.15u l=1.15u
xc14 top bot cap_cmim w=1.15u l=1.15u
xc15 top bot cap_cmim w=1.15u l=1.15u
.ends
