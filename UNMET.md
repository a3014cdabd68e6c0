# Figures not yet met

One list for the whole project; `.ci/run` prints it. A figure listed here still has its test
run and print its value; nothing else is skipped. No release is cut while a row remains.

| figure | bound | measured |
|---|---|---|
