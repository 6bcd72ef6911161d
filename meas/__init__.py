"""skobal bench measurements: figures computed from what the ngspice decks write (wrdata files)."""
