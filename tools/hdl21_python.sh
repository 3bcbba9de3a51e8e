#!/bin/sh
# Prints the interpreter for the hdl21 venv: the given one, or the first of python3.12, python3.11 and python3 that fits.

# hdl21 7.0.0 and ihp-hdl21 7.0.0 declare Requires-Python <3.13; 3.11 is the oldest we build on
LOWEST=11
HIGHEST=12
NEEDS="hdl21 7.0.0 needs Python 3.11 or 3.12"

if [ $# -gt 1 ]; then
    echo "hdl21_python.sh: at most one interpreter, got $*" >&2
    exit 2
fi

if [ $# -eq 1 ]; then
    candidates=$1
    source="HDL21_PYTHON"
else
    candidates="python3.12 python3.11 python3"
    source="PATH"
fi

rejected=""
for candidate in $candidates; do
    if ! path=$(command -v "$candidate"); then
        [ "$source" = PATH ] && continue
        echo "$NEEDS, and HDL21_PYTHON=$candidate is not found." >&2
        exit 1
    fi

    # a pyenv shim for a version that is not selected exits non-zero, and is passed over
    if ! version=$("$path" -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null); then
        rejected="$rejected $candidate (did not run)"
        continue
    fi

    case $version in
        *[!0-9.]* | .* | *. | *.*.* | "") garbled=yes ;;
        *.*) garbled=no ;;
        *) garbled=yes ;;
    esac
    if [ $garbled = yes ]; then
        echo "hdl21_python.sh: $path printed '$version' where a version MAJOR.MINOR belongs" >&2
        exit 1
    fi

    major=${version%%.*}
    minor=${version#*.}
    if [ "$major" -eq 3 ] && [ "$minor" -ge $LOWEST ] && [ "$minor" -le $HIGHEST ]; then
        echo "$path"
        exit 0
    fi
    rejected="$rejected $candidate ($version)"
done

echo "$NEEDS, and $source gives none:${rejected:- no $candidates}." >&2
echo "Install one of them, or name one with HDL21_PYTHON=/path/to/python3.12." >&2
exit 1
