* inv_cap

.subckt inv_cap A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u m=2
XCL Y VSS cap_cmim w=5.8u l=5.8u
.ends inv_cap
