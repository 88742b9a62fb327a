# KLayout DRC for ORFS `make drc` (KLAYOUT_DRC_FILE) with the if12t platform: the
# kit's own deck, $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc, read in
# place and run with its front-end, back-end and off-grid checks on (without
# feol/beol it checks nothing). ORFS passes -rd in_gds=... -rd report_file=...;
# the deck reads $input and $report. Threads: ORFS's NUM_CORES if set.
pdk = ENV["PDK_ROOT"].to_s.empty? ? "/opt/pdk" : ENV["PDK_ROOT"]
deck = File.join(pdk, "sky130A", "libs.tech", "klayout", "drc", "sky130A_mr.drc")
raise "if12t_kit.drc: no kit deck #{deck}" unless File.file?(deck)
raise "if12t_kit.drc: no -rd in_gds=..." if $in_gds.to_s.empty?
raise "if12t_kit.drc: no -rd report_file=..." if $report_file.to_s.empty?
$input = $in_gds
$report = $report_file
$feol = "1"
$beol = "1"
$offgrid = "1"
$thr = ENV["NUM_CORES"].to_s.empty? ? "2" : ENV["NUM_CORES"]
instance_eval(File.read(deck), deck)
