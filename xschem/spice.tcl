namespace eval spice {}

# SPICE cards with their continuation lines joined, comments and blank lines dropped
proc spice::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } elseif {[string trim $line] ne "" && ![string match {[*]*} [string trim $line]]} {
            lappend cards $line
        }
    }
    return $cards
}

# words of a card, with quoted and braced expressions as one word
proc spice::words {card} {
    regsub -all {'[^']*'} $card {''} card
    regsub -all {\{[^\}]*\}} $card {{}} card
    return [regexp -all -inline {\S+} $card]
}

# ports and cards of one .subckt
proc spice::subckt {text cell} {
    set inside 0
    foreach card [spice::cards $text] {
        set words [spice::words $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
            set cards {}
        } elseif {$inside && $first eq ".ends"} {
            return [dict create ports $ports cards $cards]
        } elseif {$inside} {
            lappend cards $card
        }
    }
    error "no .subckt $cell"
}
