"""malift level-shifting cell library"""
