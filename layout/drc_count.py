#!/usr/bin/env python3
"""Violation count of a KLayout DRC report"""

import sys
import xml.etree.ElementTree as ElementTree


def count(path, top):
    root = ElementTree.parse(path).getroot()
    if root.findtext("top-cell") != top or root.find("items") is None:
        raise ValueError(f"{path} is no report on {top}")
    return len(root.findall("items/item"))


if __name__ == "__main__":
    try:
        print(count(sys.argv[1], sys.argv[2]))
    except (OSError, ElementTree.ParseError, ValueError) as error:
        sys.exit(f"drc_count: {error}")
