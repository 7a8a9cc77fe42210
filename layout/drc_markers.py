# Counts the markers of a KLayout DRC report, by rule: python3 layout/drc_markers.py REPORT.lyrdb
# Exits 1 on any marker, and on a report that is missing or cannot be read.
import collections
import sys
import xml.etree.ElementTree as tree

report = sys.argv[1]
try:
    items = tree.parse(report).getroot().findall("items/item")
except (OSError, tree.ParseError) as problem:
    sys.exit(f"no DRC report read from {report}: {problem}")

markers = collections.Counter(item.findtext("category", "").strip("'") for item in items)
for rule, count in sorted(markers.items()):
    print(f"{rule}: {count}")
print(f"{sum(markers.values())} DRC markers in {report}")
sys.exit(1 if markers else 0)
