cd /work/wt-crossings && bash -e -o pipefail -c '.venv/bin/python benches/slicer.py'
