# Behavioural twins

One file a leaf cell, with the same subcircuit name and ports as its transistor cell in `cells/`, so a deck
includes either file and nothing else changes. B-sources for the analog blocks; XSPICE gates with explicit
delays (the 1 ns default set aside, as known-traps says) and bridges at the ports for the digital ones. The
whole loop closes on these first (`make behav-loop`); each block is then swapped for transistors.
