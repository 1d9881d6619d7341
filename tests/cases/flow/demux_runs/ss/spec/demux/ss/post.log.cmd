cd /work/wt/records && bash -e -o pipefail -c '.venv/bin/python flow/launch_check.py'
