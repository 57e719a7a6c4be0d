Design notes
============

Each entry is a design failure met while building the synthesizer, with its cause and the fix that
was made. Figures name the bench and corner that produced them, and come from the schematic unless
said otherwise.
