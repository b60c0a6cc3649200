# Divider hand layout: DRC at unequal widths and strip ends

## Seen
The first hand-placed qdiv was LVS-matched at once but failed DRC in four rules. Magic's poly.4 reported gates 0 µm from diffusion where two devices of unequal width share a contact (the toggle input copy at 2 µm beside the ckn gate copy at 1.6 µm, the t stage at 0.8 µm beside the u stage at 1.25 µm). KLayout's via.5a and m2.5 reported via1 cuts at the ends of the clock stubs, the clock trunks and the vssd line with only 0.055 µm of metal beyond them. Magic's licon.7 reported the first tap contact of each rail 0.115 µm from the end of the tap.

## Cause
The narrower gate's poly runs 0.13 µm past its own diffusion, and the wider device's diffusion reached right up to that gate, so the poly end sat against diffusion. Via1 needs 0.085 µm of met1 and met2 on two adjacent sides, which a 0.26 µm line gives across but not at its end. A tap contact needs 0.12 µm of tap in one direction.

## Fix
A shared contact between unequal widths is drawn 0.4 µm wide instead of 0.37 µm, and the wider diffusion stops 0.125 µm past the contact's centre, 0.075 µm from the narrower gate. Every stub, trunk and line end runs at least 0.16 µm past its via's centre, and the rail contacts start 0.35 µm inside the tap. The layout then passed signoff's DRC in KLayout and Magic (signoff run of signoff/qdiv.toml, this branch).
