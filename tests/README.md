# tests/

- `cases/`: test inputs the project writes itself (register-write vectors, small tables for the
  tools' own tests).
- `fixtures/`: files taken from elsewhere. None yet.
