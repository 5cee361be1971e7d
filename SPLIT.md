# How the extraction splits a multi-finger varactor

Seen with `signoff extract` on a scratch configuration under build/split: one
array of 4 gate fingers (W = 5 um, L = 0.5 um, 0.29 um source-drain strips,
every strip on one net RF, gate G, body B), drawn by layout/loads.py.

Magic writes one device per finger, W = 5, L = 0.5, nf absent (1):

    X0 RF G RF B sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=7.25 ps=52.9  w=5 l=0.5
    X1 RF G RF B sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0     ps=0     w=5 l=0.5
    X2 RF G RF B sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0     ps=0     w=5 l=0.5
    X3 RF G RF B sky130_fd_pr__nfet_01v8 ad=1.45  pd=10.58 as=0    ps=0     w=5 l=0.5

So the split matches the schematic (one instance per finger). The junction
areas do not: because source and drain are one net, Magic gives each device
its drain-side share (half of each inner strip, the whole end strip, with the
gate edge counted in PD), and gives the first device's source the whole net
again (AS = all strips, PS = all strip perimeters). The extracted total is
1.5 times the drawn area, and the perimeters include the gate edges, while
the schematic has ad = as = 0.725, pd = ps = 0.29 per finger.
