# Spec rows for bench tests

# Value of a key in a [[spec]] row of signoff/afra.toml
proc spec_row {name key} {
    global root
    set chan [open [file join $root signoff afra.toml] r]
    set text [read $chan]
    close $chan
    if {![regexp "\\\[\\\[spec\\\]\\\]\\s*\\nname = \"$name\"\\n(\[^\\\[\]*)" $text -> body]} {
        error "signoff/afra.toml has no spec row $name"
    }
    if {![regexp -line "^$key = (\\S+)\$" $body -> value]} {
        error "spec row $name has no $key"
    }
    return [string trim $value \"]
}
