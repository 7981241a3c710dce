# Magic reports a script error and still exits 0, so the build step is caught here.
if {[catch {
    source [file join [file dirname [info script]] cdac_drivers.tcl]
    drivers::build
    drivers::write build/layout
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
