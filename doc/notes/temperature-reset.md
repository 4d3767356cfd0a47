# Temperature setting lost on reset

The drift bench holds the trimmed code and changes the temperature inside one ngspice run. A first deck set `option temp=85` and then called `reset`, and the analysis ran at 27 C again, because reset restores the options of the deck, including the corner's `.temp`. The lag read as the trimmed value and hid the drift.

The bench now sets the temperature after the last reset and before each AC analysis. It also reads the temperature of every analysis back from the ngspice log ("Doing analysis at TEMP") and fails when the sequence differs from the one it asked for. With this, code 6 at the typical corner lags 76.4 and 76.7 degrees at -40 C and 99.9 and 102.7 degrees at 85 C, the same as decks whose `.temp` is set to those values.
