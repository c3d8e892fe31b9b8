[[cell]]
name = "cell"
layout = "build/layout/cell.gds"
