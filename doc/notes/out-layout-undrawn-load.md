# Lane buffer listed as a cell without layout

The first configuration of outgate listed lane_buf in its cells with `layout = ""`, so that the pulse bench could use the lane buffer as a load. signoff then ran the pulse row on the schematic and reported it as not measured ("lane_buf has no layout yet"), whatever the figure. A row is only judged on extracted netlists, and a cell without layout makes its bench a schematic run.

The configuration now lists outgate alone. The pulse bench includes the lane buffer's schematic itself, as part of its load, in the same way as the 20 fF of estimated output wire. When the lane row is drawn, you should replace the lumped sampler and wire at each lane output along with it.
