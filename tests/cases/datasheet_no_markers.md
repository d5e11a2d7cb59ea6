# Table

No markers here.
