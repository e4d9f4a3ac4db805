"""lyrdb_count.py -- count the markers in a KLayout report database.
Prints 'total N' and one 'rule N' line per violated category; exit 0."""
import sys
import klayout.rdb as rdb

total = 0
rows = []
for path in sys.argv[1:]:
    db = rdb.ReportDatabase("")
    db.load(path)
    for cat in db.each_category():
        n = cat.num_items()
        if n:
            rows.append((cat.name(), n))
            total += n
print("total", total)
for name, n in rows:
    print(name, n)
