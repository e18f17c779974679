Transistor area against the kit's generator
===========================================

We draw for least area, so each ``Mos`` is compared with the same device drawn by the kit's own Magic
generator (``sky130::sky130_fd_pr__nfet_01v8`` and ``pfet_01v8`` with ``guard 0``). Both sides are
drawn without a body tie and measured the same way, as the bounding box of every drawn layer in the
written GDS, wells and implants included. The benchmark is ``tools/area_bench.sh``. It runs outside CI,
in about 5 s.

Results
-------

The block below is the script's output on commit 06c3caa, with a clean tree. It was copied here
unchanged, except that the header lines with the generator's defaults are left out.

.. code-block:: text

   device (W per finger/L/fingers), cell width x height (um) = area (um2) on each side, ratio ours/Magic:
   kind     W     L nf    Magic                       ours                      ratio
   nfet  0.42  0.15  1   0.980 x  1.340 =   1.313   0.930 x  1.245 =   1.158   0.882
   pfet  0.42  0.15  1   1.090 x  1.430 =   1.559   1.040 x  1.290 =   1.342   0.861
   nfet  1.00  0.15  1   0.980 x  1.920 =   1.882   0.930 x  1.590 =   1.479   0.786
   nfet  2.00  0.50  4   3.700 x  2.920 =  10.804   3.620 x  2.630 =   9.521   0.881
   pfet  2.00  0.50  4   3.810 x  3.010 =  11.468   3.730 x  2.685 =  10.015   0.873
   nfet  5.00  1.00  2   3.120 x  5.920 =  18.470   3.060 x  5.645 =  17.274   0.935
   pfet  5.00  2.00  8  18.970 x  6.010 = 114.010  18.850 x  5.690 = 107.257   0.941
   
   ours, nfet 0.42/0.15/1, bounding box of each layer (um) and the cell edges it sets:
     65/20 diff     x  0.125 ..  0.805   y  0.365 ..  0.785
     66/20 poly     x  0.085 ..  0.540   y  0.235 ..  1.195
     66/44 licon1   x  0.165 ..  0.765   y  0.490 ..  1.145
     67/20 li1      x  0.080 ..  0.765   y  0.405 ..  1.145
     67/44 mcon     x  0.165 ..  0.765   y  0.490 ..  1.145
     68/16 met1 pin x  0.105 ..  0.795   y  0.000 ..  1.205   not counted
     68/20 met1     x  0.105 ..  0.795   y  0.000 ..  1.205   bottom
     93/44 nsdm     x  0.000 ..  0.930   y  0.240 ..  0.910   left right
     95/20 npc      x  0.065 ..  0.435   y  0.875 ..  1.245   top

On commit f297fae, before the gate contact moved, the same script gave ratios of 0.956 to 1.190. The
largest was at the smallest nfet (1.265 x 1.235 um), where the gate contact and its NPC stood 0.46 um
beyond the strip's right end.

Where the area goes
-------------------

Width is set by the diffusion and the implant (nfet, 0.125 um) or n-well (pfet, 0.18 um) around it.
Our diffusion beside a gate is 0.265 um at a strip's end and 0.28 um between gates (a 0.17 um contact
with licon.11's 0.055 um on each side). Magic's generator leaves 0.29 um in both places, so every
device of ours is 0.05 um narrower, and 0.01 um more for each gap between fingers.

Height is where the two layouts differ. Magic's generator puts a gate contact above and below the
finger, each 0.46 um tall for an nfet (licon.14's 0.19 um, the 0.17 um contact and 0.1 um of NPC)
and 0.505 um for a pfet (0.235 um from p-diffusion). We put one gate contact above the strip, over the
first source column, where no drain metal runs. Below the strip sits the source strap, whose cost is
0.49 um less the height of the lowest mcon (the drain column's end enclosure, the metal 1 spacing and
the 0.29 um strap). The mcons sit flush with the top licon, so the strap is drawn as high as it can be.

================== ====================== ====================== ==============================
device             below the strip (ours) above the strip (ours) set by
================== ====================== ====================== ==============================
nfet 0.42/0.15/1   0.365                  0.46                   source strap, gate NPC
pfet 0.42/0.15/1   0.365                  0.505                  source strap, gate NPC
nfet 1.0/0.15/1    0.13                   0.46                   poly end cap, gate NPC
nfet 2.0/0.5/4     0.165                  0.465                  source strap, gate NPC
pfet 2.0/0.5/4     0.18                   0.505                  n-well, gate NPC
nfet 5.0/1.0/2     0.185                  0.46                   source strap, gate NPC
pfet 5.0/2.0/8     0.185                  0.505                  source strap, gate NPC
================== ====================== ====================== ==============================

The smallest devices gain least. At W = 0.42 um a single mcon sits 0.125 um up the strip, so the
source strap costs 0.365 um against the 0.46 um of Magic's lower gate contact. At W = 1.0 um the mcons
stand 0.395 um up, the strap is no longer the lowest shape, and the cell is 21% smaller than Magic's.
On the nfet 2.0/0.5/4 the gate contact stands 5 nm higher than licon.14 asks, because its metal 1 pad
must keep 0.14 um from the first source column.

Both straps stay on metal 1, as the composite cells need them. Two savings were left. Source and drain
straps on metal 2 above the strip would remove the 0.1 to 0.37 um below it, but every composite cell
would then pay for vias. The NPC could shrink to the 0.27 um of npc.1, since the KLayout deck checks its
enclosure of a poly contact only inside areaid:core, but the kit's own Magic output grows it by 0.1 um,
and we keep that.
