# entry point for batch Magic runs: HAV_DO names the job
lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require hav

proc finish {code} {
    flush stdout
    exit $code
}

set status [catch {
    switch -- $env(HAV_DO) {
        build {
            # run every command of a list file and record the cells made
            set handle [open $env(HAV_LIST)]
            set lines [split [read $handle] \n]
            close $handle
            set made {}
            foreach line $lines {
                if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} {
                    continue
                }
                set name [uplevel #0 $line]
                foreach cell $name {
                    puts "built $cell: $line"
                    lappend made $cell
                }
            }
            # the list must make exactly the cells that the configuration names
            if {[info exists env(HAV_TOML)]} {
                set handle [open $env(HAV_TOML)]
                set toml [read $handle]
                close $handle
                if {![regexp {\ncells = \[([^\]]*)\]} $toml -> listed]} {
                    error "$env(HAV_TOML) has no cells list"
                }
                set listed [lsort [regexp -all -inline {[A-Za-z0-9_]+} $listed]]
                if {$listed ne [lsort $made]} {
                    error "$env(HAV_LIST) makes [lsort $made] but $env(HAV_TOML) lists $listed"
                }
            }
            set handle [open $env(HAV_OUT) w]
            puts $handle [join $made \n]
            close $handle
        }
        ringcheck {
            foreach cell $env(HAV_CELLS) {
                set count [hav::ringcheck $cell]
                puts "ring check $cell: $count device areas enclosed"
            }
        }
        gds {
            hav::setup
            file mkdir [file join $hav::build gds]
            foreach cell $env(HAV_CELLS) {
                load $cell -silent
                gds write [file join $hav::build gds $cell.gds]
            }
        }
        test {
            source [file join $hav::root tests all.tcl]
        }
        default {
            error "unknown job $env(HAV_DO)"
        }
    }
} message]
if {$status} {
    puts stderr "error: $message"
    finish 1
}
finish 0
