# Oscillator dead in the preset decks

## Seen
The first preset search on the transistor oscillator measured no swing on the tank at every tail code, and the clock buffers free-ran at 3.5 GHz on their own feedback.

## Cause
The preset decks connect the tank coil outside the IP, as the top does, but the centre tap was tied to vdda only inside the top assembly. In a deck without the top, tank_ct floated and the core drew no current.

## Fix
The oscillator decks tie tank_ct to vdda through the same 50 mOhm as the top. A swing under the start-up flag in a preset run now stops the bench with a plain message instead of a frequency from the buffers.
