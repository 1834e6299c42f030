set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_lef $platform/lef/sg13g2_tech.lef
read_lef $::env(BLOCK_LEF)

# MACRO
set block $::env(BLOCK_NAME)
set master [[ord::get_db] findMaster $block]
if {$master eq "NULL"} {
  error "no macro $block in $::env(BLOCK_LEF)"
}
if {[$master getType] ne "BLOCK"} {
  error "macro $block is of class [$master getType], not BLOCK"
}

# PINS
foreach term [$master getMTerms] {
  set shapes 0
  foreach pin [$term getMPins] {
    incr shapes [llength [$pin getGeometry]]
  }
  if {$shapes == 0} {
    error "pin [$term getName] has no shape"
  }
}
foreach {name type} {VDD POWER VSS GROUND} {
  set term [$master findMTerm $name]
  if {$term eq "NULL" || [$term getSigType] ne $type} {
    error "no $type pin $name"
  }
}
set pins [lsort [lmap term [$master getMTerms] {$term getName}]]
set expected [lsort [concat $::env(BLOCK_PORTS) VDD VSS]]
if {$pins ne $expected} {
  error "pins {$pins} differ from the netlist's ports and supplies {$expected}"
}

# AREA
set width [ord::dbu_to_microns [$master getWidth]]
set height [ord::dbu_to_microns [$master getHeight]]
puts "block_size_um = $width x $height"
puts "block_area_um2 = [format %.1f [expr {$width * $height}]]"
