Every file in this folder is written by generate.py, which is run by `make cases`.
