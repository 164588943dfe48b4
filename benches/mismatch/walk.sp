.control
set wr_singlescale
set wr_vecnames
@options@

* supplies held up, the receiver's at 0 V so that its quads draw no current
alter vvcc dc = $&supply_v
alter vvcc_cal dc = $&supply_v
alter vgenerator dc = $&supply_v
alter vreceiver dc = 0
alter vvdd_cal dc = $&logic_v
alter vvdd_logic dc = $&logic_v
alter vdrive dc = $&logic_v
alter vdrive_cal dc = $&logic_v
alter iiref dc = 100u
alter vedges dc = 0
alter vstyle dc = @style@

dc vwalk @from@ @to@ @walk_step@
wrdata dac_walk.txt i(vsense_a) i(vsense_b)
.endc
.end
