a
<!-- generated: one -->
old
<!-- end: one -->
b
