# Current density of the first drawn core

The first run of the current-density bench at tt found 70 wires and via clusters over the kit's DC limits at the 1 dB point. The worst is the 0.5 µm Metal3 strap that joins the collector buses of branch A's two rows, which carries 12.1 mA against 1.0 mA. The divider path of the cascode base runs 4.9 mA through 0.24 µm Metal2 straps, 0.5 µm Metal3 drops and Metal4 trunks and four-cut stacks, and returns on the 0.5 µm VSS trunk. The Metal1 collector bar of the Nx = 4 foot switch carries 3.7 mA on 0.44 µm. The 2 µm COL bus carries 12.9 mA on each metal.

The cause is that the layout was drawn before any current was checked. The fix belongs to the layout repairs: join the row buses along their length, replace the divider with the VB shunt regulator, and size the remaining paths by the bench's figures at the worst corner.
