# A 20 x 10 um cell: Metal1 fills the left half, a 0.1 um Metal1 square marks the right-hand top corner
import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("half")
metal1 = layout.layer(8, 0)
top.shapes(metal1).insert(pya.DBox(0, 0, 10, 10))
top.shapes(metal1).insert(pya.DBox(19.9, 9.9, 20, 10))
layout.write(out)
