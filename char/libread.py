"""Read back our own Liberty files (as char/liberty.py writes them): timing groups per cell."""
import re

import numpy as np


def cell_block(text, cell):
    i = text.index(f'cell ("{cell}")')
    j = text.find('\n    cell ("', i + 1)
    return text[i:j if j > 0 else len(text)]


def cells(text):
    return re.findall(r'^    cell \("(\w+)"\)', text, re.M)


def _nums(s):
    return [float(x) for x in s.replace('"', " ").replace(",", " ").replace("\\", " ").split()]


def timing_groups(text, cell):
    """[{pin, related_pin, timing_type, vector: {input: 0/1/None}, tables: {name: (i1, i2, 2-D)}}]
    (delay tables, and the constraint tables of converter inputs: i1 CLK slew, i2 input slew)"""
    out = []
    for pm in re.finditer(r'\n        pin \("(\w+)"\) \{(.*?)\n        \}', cell_block(text, cell), re.S):
        for tm in re.finditer(r'timing \(\) \{(.*?)\n            \}', pm.group(2), re.S):
            t = tm.group(1)
            vec = re.search(r"/\* vector: (.*?) \*/", t).group(1)
            g = {"pin": pm.group(1), "related_pin": re.search(r'related_pin : "(\w+)"', t).group(1),
                 "timing_type": re.search(r'timing_type : "(\w+)"', t).group(1),
                 "vector": {k: None if v == "-" else int(v)
                            for k, v in (kv.split("=") for kv in vec.split())},
                 "tables": {}}
            for m in re.finditer(r'(\w+) \("(?:del_1_7_7|vio_3_3_1)"\) \{\s*index_1\(([^)]*)\);\s*'
                                 r'index_2\(([^)]*)\);\s*values\((.*?)\);', t, re.S):
                i1, i2 = _nums(m.group(2)), _nums(m.group(3))
                g["tables"][m.group(1)] = (i1, i2, np.array(_nums(m.group(4))).reshape(len(i1), len(i2)))
            out.append(g)
    return out
