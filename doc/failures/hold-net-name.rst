Start hold shorted by a bench node
==================================

The model bench stopped at tt with "the start hold never ends". The bias cell's new output, hold, was
placed in the model's and the jitter bench's decks under its own name, and those decks already held
both ramps at 0.2 V through a source on a node called hold. The hold output was therefore tied to a
0.2 V source: in the model's settle run it never fell, in its DC sweeps it followed the swept ramp
voltage, and in the jitter bench's current runs it sat on the noise source's node.

The decks' own node is now called held. The jitter figures at tt were the same before and after
(22.77 ps), because holdb stayed high either way; the model bench, which reads hold, runs again.
