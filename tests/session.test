# ------------------------------------------------------------------------------
# session.test      the README's Magic session, with a second cell
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl template_check.tcl]
set warning "Mask-hint property number of values is not divisible by four."

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc read_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# The indented block of the README's section on Magic. Its first line starts
# Magic and the rest are typed at the Magic prompt.
proc readme_session {text} {
    set start [string first "\n## 4 Interactive use in Magic\n" $text]
    if {$start < 0} {
        error "the README has no section 4 on interactive use in Magic"
    }
    set lines {}
    set seen 0
    foreach line [lrange [split [string range $text $start end] \n] 2 end] {
        if {[string match "## *" $line]} { break }
        if {[string match "    *" $line]} {
            lappend lines [string range $line 4 end]
            set seen 1
        } elseif {$seen} {
            break
        }
    }
    if {![string match "magic -rcfile *" [lindex $lines 0]]} {
        error "the README's session does not start Magic: [lindex $lines 0]"
    }
    return [lrange $lines 1 end]
}

proc run_session {lines} {
    global root
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script "[join $lines \n]\nquit -noprompt\n"
    set here [pwd]
    cd $root
    try {
        return [exec magic -dnull -noconsole -rcfile $rcfile << $script 2>@1]
    } finally {
        cd $here
    }
}

# ------------------------------------------------------------------------------
# session
# ------------------------------------------------------------------------------

set typed [lmap line [readme_session [read_text [file join $root README.md]]] {
    string map [list /path/to/egleakmon/tcl [file join $root tcl]] $line
}]
set second {eg_lkmon_inv_s3_1}
lappend typed "eg::draw $second -stack 3 -pullup hvt" "eg::views $second"
set log [run_session $typed]
set cells [list eg_lkmon_inv_1 $second]

test session-1.1 {the README's lines are the package load, one draw and one views} -body {
    lrange $typed 0 end-2
} -match glob -result {{lappend auto_path *tcl} {package require eg} {eg::draw eg_lkmon_inv_1 -stack 2 -pullup hvt} {eg::views eg_lkmon_inv_1}}

test session-1.2 {each cell is viewed and its drc item passes} -body {
    lmap cell $cells {regexp -line "^drc pass $cell: " $log}
} -result {1 1}

test session-1.3 {no error is printed} -body {
    regexp -all -line -nocase {^(error|build.tcl:|can't|invalid command)} $log
} -result 0

# Magic 8.3.629 prints the warning once for each four-value hint line that it
# reads, complete or not, so it must come exactly once a hint line a load.
test session-2.1 {every saved hint line holds one box of four values} -body {
    lmap cell $cells {
        set hints [regexp -all -inline -line {^string MASKHINTS_\S+ .*$} \
            [read_text [file join $root build mag $cell.mag]]]
        lmap hint $hints {llength [lrange $hint 2 end]}
    }
} -result {{4 4 4} {4 4 4}}

test session-2.2 {the warning comes three times a cell, once for each hint line read} -body {
    llength [regexp -all -inline -line "^[string map {. \\.} $warning]" $log]
} -result 6

test session-2.3 {the session's GDS holds the template's wells, implants and boundary} -body {
    lmap cell $cells {
        eg::template::check_outline [file join $root build gds $cell.gds] \
            [file join $root build lef $cell.lef] $cell
    }
} -result {8 8}

# ------------------------------------------------------------------------------
# README reader
# ------------------------------------------------------------------------------

test session-3.1 {a README without the section fails} -body {
    readme_session "# egleakmon\n\n## 3 Use\n\n    make\n"
} -returnCodes error -result {the README has no section 4 on interactive use in Magic}

test session-3.2 {a block that does not start Magic fails} -body {
    readme_session "# egleakmon\n\n## 4 Interactive use in Magic\n\nText.\n\n    package require eg\n"
} -returnCodes error -result {the README's session does not start Magic: package require eg}

cleanupTests
