* nodesets near the regulated point, for nodes that carry no DC current
