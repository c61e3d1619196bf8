#!/usr/bin/env bash
# Every tool and file of tools/requirements.tsv that `make test` uses but cannot install:
#   check-tools.sh REQUIREMENTS.tsv            one line per missing one, naming it and the
#                                              version wanted; exit 1 if any is missing
#   check-tools.sh REQUIREMENTS.tsv --markdown the requirements table the README carries
#   check-tools.sh REQUIREMENTS.tsv --readme README.md
#                                              the README carries that table, line for line
# A tool found at another version is named too (a note, not a failure: the checks judge
# its results).
set -u
req=$1 mode=${2:-check}
missing=0
row() { IFS=$'\t' read -r kind name version how from; }
if [ "$mode" = --readme ]; then
    table=$("$0" "$req" --markdown)
    # the README's table: from its header line, as many lines as ours
    header=$(head -1 <<<"$table")
    at=$(grep -nxF -- "$header" "$3" | head -1 | cut -d: -f1)
    if [ -n "$at" ] && [ "$(tail -n +"$at" "$3" | head -n "$(wc -l <<<"$table")")" = "$table" ] \
       && [ "$(sed -n "$((at + $(wc -l <<<"$table")))p" "$3")" = "" ]; then
        echo "REQUIREMENTS-LISTED $(wc -l <<<"$table") lines in $3"
        exit 0
    fi
    echo "wicktap: $3 does not carry the requirements table of $req as it is; it should read:"
    echo "$table"
    exit 1
fi
if [ "$mode" = --markdown ]; then
    echo "| kind | requirement | version | read by / what it is | provided by |"
    echo "|---|---|---|---|---|"
    grep -v '^#' "$req" | while row; do
        [ -n "$kind" ] && echo "| $kind | \`$name\` | $version | $how | $from |"
    done
    exit 0
fi
while row; do
    case $kind in
    tool)
        if ! command -v "$name" >/dev/null 2>&1; then
            echo "wicktap: missing tool: $name (version $version wanted; $from)"
            missing=1
        else
            found=$($how </dev/null 2>&1 | head -3 | tr '\n' ' ')
            grep -qF -- "$version" <<<"$found" || echo "note: $name is '${found% }', tested with $version"
        fi ;;
    file)
        for var in PDK_ROOT FLOW_HOME; do
            if [[ $name == *"\$$var"* ]] && [ -z "${!var:-}" ]; then
                echo "wicktap: $var is not set (needed for $name)"; missing=1; continue 2
            fi
        done
        path=${name//\$PDK_ROOT/${PDK_ROOT:-}}
        path=${path//\$FLOW_HOME/${FLOW_HOME:-}}
        [ -e "$path" ] || { echo "wicktap: missing file: $path ($how, $from $version)"; missing=1; } ;;
    venv)
        # a program in a venv of its own: the venv named by LIBRELANE_VENV, the version exactly
        # (LibreLane checks no tool versions itself: another release may not run with these tools)
        if [ -z "${LIBRELANE_VENV:-}" ]; then
            echo "wicktap: LIBRELANE_VENV is not set (the venv $name $version is installed in; $from)"; missing=1
        else
            found=$("$LIBRELANE_VENV/bin/python" -c "import importlib.metadata as m; print(m.version('$name'))" 2>/dev/null)
            if [ -z "$found" ] || [ ! -x "$LIBRELANE_VENV/bin/$name" ]; then
                echo "wicktap: missing $name in $LIBRELANE_VENV (version $version wanted; $from)"; missing=1
            elif [ "$found" != "$version" ]; then
                echo "wicktap: $name in $LIBRELANE_VENV is $found, $version wanted ($from)"; missing=1
            fi
        fi ;;
    python)
        py=${PYTHON_EXE:-python3}
        found=$("$py" -c "import importlib.metadata as m, $name; print(m.version('$name'))" 2>/dev/null)
        pins=$(dirname "$req")/requirements-python.txt
        grep -qx -- "$name==$version" "$pins" || { echo "wicktap: $pins does not pin $name==$version"; missing=1; }
        if [ -z "$found" ]; then
            echo "wicktap: missing Python package: $name for $py (version $version wanted; $from)"; missing=1
        elif [ "$found" != "$version" ]; then
            echo "note: Python package $name is $found, tested with $version"
        fi ;;
    esac
done < <(grep -v '^#' "$req")
[ $missing -eq 0 ] && echo "TOOLS-CHECK-COMPLETE all found"
exit $missing
