# Usage: [SYNTH_LIBERTY=merged.lib] [SYNTH_DESIGN=top.v] [SYNTH_NETLIST=out.v] TMPDIR=/tmp yosys -c synth/map.tcl (needs FLOW_HOME)

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

# Inputs
set design [file join $root tests cases counter4.v]
if {[info exists env(SYNTH_DESIGN)] && $env(SYNTH_DESIGN) ne ""} {
    set design [file normalize $env(SYNTH_DESIGN)]
}
if {![file isfile $design]} {
    error "design $design does not exist"
}
# The design's module is named after its file
set top [file rootname [file tail $design]]
set liberty [file join $root liberty allcorner_ccs_tt.lib]
if {[info exists env(SYNTH_LIBERTY)] && $env(SYNTH_LIBERTY) ne ""} {
    set liberty [file normalize $env(SYNTH_LIBERTY)]
}
if {![file isfile $liberty]} {
    error "library $liberty does not exist"
}
set netlist [file join $root build synth ${top}_[file rootname [file tail $liberty]].v]
if {[info exists env(SYNTH_NETLIST)] && $env(SYNTH_NETLIST) ne ""} {
    set netlist [file normalize $env(SYNTH_NETLIST)]
}
if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    error "FLOW_HOME is not set, so the kit Liberty cannot be found"
}

# Flavour of the merged library's cells picks the kit's combinational files
set handle [open $liberty]
set text [read $handle]
close $handle
set flavours {}
foreach {match cell} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text] {
    if {![regexp {_ASAP7_75t_(R|L|SL)$} $cell -> flavour]} {
        error "cell $cell in $liberty has no ASAP7 flavour suffix"
    }
    if {$flavour ni $flavours} {
        lappend flavours $flavour
    }
}
if {[llength $flavours] != 1} {
    error "$liberty holds cells of [llength $flavours] flavours ([join $flavours {, }]); we map with one"
}
set vt [dict get {R RVT L LVT SL SLVT} [lindex $flavours 0]]

# Yosys reads the kit's .lib.gz itself and hands abc a merged SCL copy
# under TMPDIR, so the compressed files are used where they lie.
set folder [file join $env(FLOW_HOME) platforms asap7 lib NLDM]
set kit_files {}
foreach group {SIMPLE INVBUF AO OA} {
    set pattern asap7sc7p5t_${group}_${vt}_TT_nldm_*.lib.gz
    set matches [glob -nocomplain -directory $folder -types f $pattern]
    if {[llength $matches] != 1} {
        error "expected exactly one $pattern in $folder, found [llength $matches]"
    }
    lappend kit_files [lindex $matches 0]
}

# Synthesis and mapping
yosys read_verilog $design
yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty
set abc_arguments {}
foreach path $kit_files {
    lappend abc_arguments -liberty $path
}
yosys abc {*}$abc_arguments
yosys opt_clean
yosys stat

# Netlist; -noexpr keeps any unmapped gate visible as a $_..._ instance
file mkdir [file dirname $netlist]
yosys write_verilog -noattr -noexpr $netlist
