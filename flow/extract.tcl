# Parasitics of the routed top for the final timing, extracted again from 6_final.odb with the
# platform's OpenRCX rules and corner, as the flow's final report does.
foreach name {PIRWAVE_ODB PIRWAVE_RCX_RULES PIRWAVE_SPEF_OUT} {
  if {![info exists ::env($name)]} {
    puts "pirwave_failed missing $name"
    exit 1
  }
}

read_db $::env(PIRWAVE_ODB)
define_process_corner -ext_model_index 0 X

# OpenRCX first orders each net's route into a tree from its driver. Where several route pieces
# start or end at one point, that ordering can leave part of a whole route as a tree with no
# driver. Ordering the ordered routes once more joins those parts, so we extract twice and write
# the second.
extract_parasitics -ext_model_file $::env(PIRWAVE_RCX_RULES)
foreach net [[ord::get_db_block] getNets] {
  $net setWireOrdered 0
}
extract_parasitics -ext_model_file $::env(PIRWAVE_RCX_RULES)

write_spef $::env(PIRWAVE_SPEF_OUT)
