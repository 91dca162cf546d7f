# Switch gate strap in tank_tune

## Cause

The nfet generator contacts a multi-finger gate alternately at the top and the bottom and leaves the contacts unconnected. The first strap joined them with two met1 bars and a met1 post beside the fingers, with the gate's via1 pad left of the post. The pad and the post left a 0.10 µm notch below the top bar, which Magic flagged as met1.2 on M3.

## Fix

One met1 block now covers the pad, the bar's end and the top of the post, so there is no notch. The source and drain strips rise on met2 over the bars.
