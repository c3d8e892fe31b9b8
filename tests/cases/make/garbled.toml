[[cell]
name = "cell"
layout = 
