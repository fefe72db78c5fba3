"""Liberty: the data model (SI inside), the writer (kit header units at the edge), the reader."""
