# Replaces what stands between two marker lines of a document with generated text
proc splice {path begin_marker end_marker text} {
    set channel [open $path r]
    set document [read $channel]
    close $channel
    set first [string first $begin_marker $document]
    set last [string first $end_marker $document]
    if {$first < 0 || $last < $first} {
        error "$path holds no pair of markers '$begin_marker' and '$end_marker'"
    }
    set head [string range $document 0 [expr {$first + [string length $begin_marker] - 1}]]
    set tail [string range $document $last end]
    set channel [open $path w]
    puts -nonewline $channel "$head\n$text$tail"
    close $channel
}
