# Generated parts of documents

# Put block between the lines <!-- NAME begin --> and <!-- NAME end --> of a file
proc replace_marked {file name block} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set begin "<!-- $name begin -->"
    set end "<!-- $name end -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$file: no $name markers"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$block\n[string range $text $last end]"
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}
