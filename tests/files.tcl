# File helpers for the tests

# Read a whole text file.
proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole text file, adding no newline.
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
