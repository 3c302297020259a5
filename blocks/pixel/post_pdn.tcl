# After pdngen: make the rows that pre_pdn.tcl took away again, as they were.
set block [ord::get_db_block]
set lib_sites {}
foreach lib [[ord::get_db] getLibs] {
  foreach site [$lib getSites] { dict set lib_sites [$site getName] $site }
}
foreach r $::tessel_saved_rows {
  lassign $r name site_name x y orient direction count spacing
  odb::dbRow_create $block $name [dict get $lib_sites $site_name] $x $y $orient $direction $count $spacing
}
puts "tessel: [llength $::tessel_saved_rows] rows not on CoreSite made again after pdngen"
