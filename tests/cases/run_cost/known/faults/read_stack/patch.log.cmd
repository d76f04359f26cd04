cd . && patch -p1
