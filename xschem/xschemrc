set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]/symbols
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice

# JUNCTION GEOMETRY
# Source and drain regions from the DRM: a finger's region is nfin x 27 nm wide and 34 nm long,
# and its perimeter leaves out the gate edges (nfin x 27 nm + 68 nm at a device's end, 68 nm where
# two fingers or two stacked gates share it). Fingers alternate, so the source takes the two ends
# of an even count. In a series stack the node between two gates is carried by the gate whose
# drain it is (inner=d), and the other gate's source carries nothing there (inner=s); a gate in
# the middle of a stack has both (inner=sd).
proc fet_junctions {nfin nf inner} {
  set area [expr {$nfin * 918e-18}]
  set edge [expr {$nfin * 27e-9}]
  set source_regions [expr {$nf / 2 + 1}]
  set drain_regions [expr {$nf - $nf / 2}]
  set source_ends [expr {2 - $nf % 2}]
  set drain_ends [expr {$nf % 2}]

  set as [expr {$source_regions * $area}]
  set ps [expr {$source_regions * 68e-9 + $source_ends * $edge}]
  set ad [expr {$drain_regions * $area}]
  set pd [expr {$drain_regions * 68e-9 + $drain_ends * $edge}]
  if {[string first s $inner] >= 0} {
    set as 0
    set ps 0
  }
  if {[string first d $inner] >= 0} {
    set ad [expr {$nf * $area}]
    set pd [expr {$nf * 68e-9}]
  }
  return [format "asej=%.4g adej=%.4g psej=%.4g pdej=%.4g" $as $ad $ps $pd]
}
