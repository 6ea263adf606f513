yosys -import

set platform $::env(PLATFORM_DIR)
set out $::env(OUT)
set libs [glob $platform/lib/NLDM/asap7sc7p5t_{AO,INVBUF,OA,SIMPLE}_RVT_SS_nldm_*.lib.gz]
set seq $platform/lib/NLDM/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
set lib_args {}
foreach lib [concat $libs [list $seq]] {
  lappend lib_args -liberty $lib
}
set dont_use {-dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*}

set constr [open $out/abc.constr w]
puts $constr "set_driving_cell BUFx2_ASAP7_75t_R"
puts $constr "set_load 3.898"
close $constr

# the stock flow's steps after generic synthesis
proc map_cells {} {
  global platform seq lib_args dont_use out
  opt -purge
  extract_fa
  techmap -map $platform/yoSys/cells_adders_R.v
  techmap
  opt -fast -purge
  techmap -map $platform/yoSys/cells_latch_R.v
  dfflibmap -liberty $seq {*}$dont_use
  opt
  setundef -zero
  abc -script $::env(FLOW_HOME)/scripts/abc_speed.script {*}$lib_args {*}$dont_use -constr $out/abc.constr
  splitnets
  opt_clean -purge
  hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
  insbuf -buf BUFx2_ASAP7_75t_R A Y
  check -assert -mapped
}

read_liberty -overwrite -setattr liberty_cell -lib {*}$libs $seq
read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top rx_logic {*}$::env(SOURCES)
setattr -unset init
hierarchy -check -top rx_logic
design -save rtl

# flat, as the flow synthesises
synth -top rx_logic -flatten -noabc -extra-map $::env(FLOW_HOME)/platforms/common/lcu_kogge_stone.v
map_cells
tee -q -o $out/flat.json stat -json {*}$lib_args
write_verilog -noattr $out/rx_logic.v

# each module on its own
design -load rtl
synth -top rx_logic -noabc -extra-map $::env(FLOW_HOME)/platforms/common/lcu_kogge_stone.v
map_cells
tee -q -o $out/modules.json stat -json {*}$lib_args
