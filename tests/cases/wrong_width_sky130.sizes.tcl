value K 3
size unit w 2 l 0.5
size leg  w 0.5 l 4
