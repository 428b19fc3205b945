value K three
size unit w 2 l 0.5
