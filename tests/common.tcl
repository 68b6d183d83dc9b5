# exit code and output of one command; a child that did not exit is an error
proc run_command {args} {
    if {![catch {exec {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "[lindex $args 0] did not exit: $code $output"
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}
