cd . && klayout -b -r drc.lydrc
