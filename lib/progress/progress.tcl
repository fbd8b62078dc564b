# forge::progress -- progress lines on stderr while a command works: one line
# a finished item (a table, a fit, an ngspice run), "n of N", the item and
# its time, and one line a step. stdout keeps the results alone.

namespace eval forge::progress {
    # the channel the lines go to (tests may set another)
    variable chan stderr
}

# item WHAT K N ITEM SECONDS: "forge-inversion: WHAT K of N: ITEM (S s)"
proc forge::progress::item {what k n item secs} {
    Say [format "%s %d of %d: %s (%.1f s)" $what $k $n $item $secs]
}

# note TEXT: one line of its own
proc forge::progress::note {text} {
    Say $text
}

proc forge::progress::Say {text} {
    variable chan
    puts $chan "forge-inversion: $text"
    flush $chan
}

package provide forge::progress 0.1
