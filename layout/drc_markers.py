# Counts the markers of a KLayout DRC report, by rule: python3 layout/drc_markers.py REPORT.lyrdb
# Exits 1 on any marker, and on a report that is missing, cannot be read or lists no rule.
import collections
import sys
import xml.etree.ElementTree as tree

report = sys.argv[1]
try:
    root = tree.parse(report).getroot()
except (OSError, tree.ParseError) as problem:
    sys.exit(f"no DRC report read from {report}: {problem}")

# A report that names no rule checked nothing, so it fails like a missing one.
if root.tag != "report-database" or not root.findall("categories/category"):
    sys.exit(f"{report} lists no DRC rule")
items = root.findall("items/item")

markers = collections.Counter(item.findtext("category", "").strip("'") for item in items)
for rule, count in sorted(markers.items()):
    print(f"{rule}: {count}")
print(f"{sum(markers.values())} DRC markers in {report}")
sys.exit(1 if markers else 0)
