"""The issue-7 demonstrator: ORFS platform and blocks made of swpecl cells."""
