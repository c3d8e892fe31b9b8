[library]
cells = ["cell"]
